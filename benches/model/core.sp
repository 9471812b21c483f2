* model: igl_core at one corner for the real-number model, pin forced at 1.65 V

.include $HEADER
.include $NETLIST
.include $ROOT/spice/igl_coarse_array.spice
.include $ROOT/spice/igl_core.spice

.param vpin=1.65 vpin_low=0.9 vpin_high=2.6

* supply, bias and enables
vvdda VDDA 0 {vdd}
ibias VDDA IBIAS {2u*ibias_rel}
rib4 VDDA IB4 1meg
voa3en OA3EN 0 {vdd}
voa3enb OA3ENB 0 0

* sweep index
* 0..32: codes 0 to 32, 33..92: codes 32k+31 and 32k+32 for k = 1..30,
* 93..95: code 1023 at vpin_low, vpin_high and vpin
vidx IDX 0 95
vtrim TRIM 0 32
bpair PAIR 0 v = floor((v(IDX) - 33)/2 + 0.001)
bcode CODE 0 v = v(IDX) < 32.5 ? v(IDX) : v(IDX) < 92.5 ? 32*v(PAIR) + 30 + v(IDX) - 2*v(PAIR) : 1023
bpin PIN 0 v = v(IDX) < 92.5 ? {vpin} : v(IDX) < 93.5 ? {vpin_low} : v(IDX) < 94.5 ? {vpin_high} : {vpin}

* code to select lines
bcoarse COARSE 0 v = floor(v(CODE)/32 + 0.001)
bfinec FINE 0 v = v(CODE) - 32*v(COARSE)
browidx ROW 0 v = floor(v(COARSE)/8 + 0.001)
bcolidx COL 0 v = (v(ROW) - 2*floor(v(ROW)/2 + 0.001)) < 0.5 ? v(COARSE) - 8*v(ROW) : 7 - (v(COARSE) - 8*v(ROW))

* rows and columns, snake order
brow0 ROWH0 0 v = abs(v(ROW) - 0) < 0.5 ? {vdd} : 0
brow1 ROWH1 0 v = abs(v(ROW) - 1) < 0.5 ? {vdd} : 0
brow2 ROWH2 0 v = abs(v(ROW) - 2) < 0.5 ? {vdd} : 0
brow3 ROWH3 0 v = abs(v(ROW) - 3) < 0.5 ? {vdd} : 0
bcol0 COLH0 0 v = abs(v(COL) - 0) < 0.5 ? {vdd} : 0
bcol1 COLH1 0 v = abs(v(COL) - 1) < 0.5 ? {vdd} : 0
bcol2 COLH2 0 v = abs(v(COL) - 2) < 0.5 ? {vdd} : 0
bcol3 COLH3 0 v = abs(v(COL) - 3) < 0.5 ? {vdd} : 0
bcol4 COLH4 0 v = abs(v(COL) - 4) < 0.5 ? {vdd} : 0
bcol5 COLH5 0 v = abs(v(COL) - 5) < 0.5 ? {vdd} : 0
bcol6 COLH6 0 v = abs(v(COL) - 6) < 0.5 ? {vdd} : 0
bcol7 COLH7 0 v = abs(v(COL) - 7) < 0.5 ? {vdd} : 0

* trim bits in Gray order of the sweep index, and their complements
* Newton converges when one trim bit flips but falls back to gmin stepping when several flip at once.
btrim0 TRIMH0 0 v = abs((floor(v(TRIM)/1 + 0.001) - 2*floor(v(TRIM)/2 + 0.001)) - (floor(v(TRIM)/2 + 0.001) - 2*floor(v(TRIM)/4 + 0.001))) > 0.5 ? {vdd} : 0
btrim1 TRIMH1 0 v = abs((floor(v(TRIM)/2 + 0.001) - 2*floor(v(TRIM)/4 + 0.001)) - (floor(v(TRIM)/4 + 0.001) - 2*floor(v(TRIM)/8 + 0.001))) > 0.5 ? {vdd} : 0
btrim2 TRIMH2 0 v = abs((floor(v(TRIM)/4 + 0.001) - 2*floor(v(TRIM)/8 + 0.001)) - (floor(v(TRIM)/8 + 0.001) - 2*floor(v(TRIM)/16 + 0.001))) > 0.5 ? {vdd} : 0
btrim3 TRIMH3 0 v = abs((floor(v(TRIM)/8 + 0.001) - 2*floor(v(TRIM)/16 + 0.001)) - (floor(v(TRIM)/16 + 0.001) - 2*floor(v(TRIM)/32 + 0.001))) > 0.5 ? {vdd} : 0
btrim4 TRIMH4 0 v = abs((floor(v(TRIM)/16 + 0.001) - 2*floor(v(TRIM)/32 + 0.001)) - (floor(v(TRIM)/32 + 0.001) - 2*floor(v(TRIM)/64 + 0.001))) > 0.5 ? {vdd} : 0
btrim5 TRIMH5 0 v = abs((floor(v(TRIM)/32 + 0.001) - 2*floor(v(TRIM)/64 + 0.001)) - (floor(v(TRIM)/64 + 0.001) - 2*floor(v(TRIM)/128 + 0.001))) > 0.5 ? {vdd} : 0
btrimb0 TRIMHB0 0 v = {vdd} - v(TRIMH0)
btrimb1 TRIMHB1 0 v = {vdd} - v(TRIMH1)
btrimb2 TRIMHB2 0 v = {vdd} - v(TRIMH2)
btrimb3 TRIMHB3 0 v = {vdd} - v(TRIMH3)
btrimb4 TRIMHB4 0 v = {vdd} - v(TRIMH4)
btrimb5 TRIMHB5 0 v = {vdd} - v(TRIMH5)
btrimcode TRIMCODE 0 v = (v(TRIMH0) + 2*v(TRIMH1) + 4*v(TRIMH2) + 8*v(TRIMH3) + 16*v(TRIMH4) + 32*v(TRIMH5)) / {vdd}

* fine thermometer and its complement
bfine0 FINEH0 0 v = v(FINE) > 0.5 ? {vdd} : 0
bfine1 FINEH1 0 v = v(FINE) > 1.5 ? {vdd} : 0
bfine2 FINEH2 0 v = v(FINE) > 2.5 ? {vdd} : 0
bfine3 FINEH3 0 v = v(FINE) > 3.5 ? {vdd} : 0
bfine4 FINEH4 0 v = v(FINE) > 4.5 ? {vdd} : 0
bfine5 FINEH5 0 v = v(FINE) > 5.5 ? {vdd} : 0
bfine6 FINEH6 0 v = v(FINE) > 6.5 ? {vdd} : 0
bfine7 FINEH7 0 v = v(FINE) > 7.5 ? {vdd} : 0
bfine8 FINEH8 0 v = v(FINE) > 8.5 ? {vdd} : 0
bfine9 FINEH9 0 v = v(FINE) > 9.5 ? {vdd} : 0
bfine10 FINEH10 0 v = v(FINE) > 10.5 ? {vdd} : 0
bfine11 FINEH11 0 v = v(FINE) > 11.5 ? {vdd} : 0
bfine12 FINEH12 0 v = v(FINE) > 12.5 ? {vdd} : 0
bfine13 FINEH13 0 v = v(FINE) > 13.5 ? {vdd} : 0
bfine14 FINEH14 0 v = v(FINE) > 14.5 ? {vdd} : 0
bfine15 FINEH15 0 v = v(FINE) > 15.5 ? {vdd} : 0
bfine16 FINEH16 0 v = v(FINE) > 16.5 ? {vdd} : 0
bfine17 FINEH17 0 v = v(FINE) > 17.5 ? {vdd} : 0
bfine18 FINEH18 0 v = v(FINE) > 18.5 ? {vdd} : 0
bfine19 FINEH19 0 v = v(FINE) > 19.5 ? {vdd} : 0
bfine20 FINEH20 0 v = v(FINE) > 20.5 ? {vdd} : 0
bfine21 FINEH21 0 v = v(FINE) > 21.5 ? {vdd} : 0
bfine22 FINEH22 0 v = v(FINE) > 22.5 ? {vdd} : 0
bfine23 FINEH23 0 v = v(FINE) > 23.5 ? {vdd} : 0
bfine24 FINEH24 0 v = v(FINE) > 24.5 ? {vdd} : 0
bfine25 FINEH25 0 v = v(FINE) > 25.5 ? {vdd} : 0
bfine26 FINEH26 0 v = v(FINE) > 26.5 ? {vdd} : 0
bfine27 FINEH27 0 v = v(FINE) > 27.5 ? {vdd} : 0
bfine28 FINEH28 0 v = v(FINE) > 28.5 ? {vdd} : 0
bfine29 FINEH29 0 v = v(FINE) > 29.5 ? {vdd} : 0
bfine30 FINEH30 0 v = v(FINE) > 30.5 ? {vdd} : 0
bfineb0 FINEHB0 0 v = {vdd} - v(FINEH0)
bfineb1 FINEHB1 0 v = {vdd} - v(FINEH1)
bfineb2 FINEHB2 0 v = {vdd} - v(FINEH2)
bfineb3 FINEHB3 0 v = {vdd} - v(FINEH3)
bfineb4 FINEHB4 0 v = {vdd} - v(FINEH4)
bfineb5 FINEHB5 0 v = {vdd} - v(FINEH5)
bfineb6 FINEHB6 0 v = {vdd} - v(FINEH6)
bfineb7 FINEHB7 0 v = {vdd} - v(FINEH7)
bfineb8 FINEHB8 0 v = {vdd} - v(FINEH8)
bfineb9 FINEHB9 0 v = {vdd} - v(FINEH9)
bfineb10 FINEHB10 0 v = {vdd} - v(FINEH10)
bfineb11 FINEHB11 0 v = {vdd} - v(FINEH11)
bfineb12 FINEHB12 0 v = {vdd} - v(FINEH12)
bfineb13 FINEHB13 0 v = {vdd} - v(FINEH13)
bfineb14 FINEHB14 0 v = {vdd} - v(FINEH14)
bfineb15 FINEHB15 0 v = {vdd} - v(FINEH15)
bfineb16 FINEHB16 0 v = {vdd} - v(FINEH16)
bfineb17 FINEHB17 0 v = {vdd} - v(FINEH17)
bfineb18 FINEHB18 0 v = {vdd} - v(FINEH18)
bfineb19 FINEHB19 0 v = {vdd} - v(FINEH19)
bfineb20 FINEHB20 0 v = {vdd} - v(FINEH20)
bfineb21 FINEHB21 0 v = {vdd} - v(FINEH21)
bfineb22 FINEHB22 0 v = {vdd} - v(FINEH22)
bfineb23 FINEHB23 0 v = {vdd} - v(FINEH23)
bfineb24 FINEHB24 0 v = {vdd} - v(FINEH24)
bfineb25 FINEHB25 0 v = {vdd} - v(FINEH25)
bfineb26 FINEHB26 0 v = {vdd} - v(FINEH26)
bfineb27 FINEHB27 0 v = {vdd} - v(FINEH27)
bfineb28 FINEHB28 0 v = {vdd} - v(FINEH28)
bfineb29 FINEHB29 0 v = {vdd} - v(FINEH29)
bfineb30 FINEHB30 0 v = {vdd} - v(FINEH30)

* pin forced through a 0 V probe
vprobe NOUT PIN 0

xcore VDDA 0 IBIAS NOUT NDUM IB4 OA3EN OA3ENB
+ ROWH0 ROWH1 ROWH2 ROWH3 COLH0 COLH1 COLH2 COLH3 COLH4 COLH5 COLH6 COLH7
+ TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMH5 TRIMHB0 TRIMHB1 TRIMHB2 TRIMHB3 TRIMHB4 TRIMHB5
+ FINEH30 FINEH29 FINEH28 FINEH27 FINEH26 FINEH25 FINEH24 FINEH23
+ FINEH22 FINEH21 FINEH20 FINEH19 FINEH18 FINEH17 FINEH16 FINEH15
+ FINEH14 FINEH13 FINEH12 FINEH11 FINEH10 FINEH9 FINEH8 FINEH7
+ FINEH6 FINEH5 FINEH4 FINEH3 FINEH2 FINEH1 FINEH0
+ FINEHB30 FINEHB29 FINEHB28 FINEHB27 FINEHB26 FINEHB25 FINEHB24 FINEHB23
+ FINEHB22 FINEHB21 FINEHB20 FINEHB19 FINEHB18 FINEHB17 FINEHB16 FINEHB15
+ FINEHB14 FINEHB13 FINEHB12 FINEHB11 FINEHB10 FINEHB9 FINEHB8 FINEHB7
+ FINEHB6 FINEHB5 FINEHB4 FINEHB3 FINEHB2 FINEHB1 FINEHB0
+ igl_core

.control
option num_threads=1
save v(trimcode) v(code) v(pin) i(vprobe)

* trim sweep at code 1023, then the trim whose full scale is nearest 51.2 uA
dc vtrim 0 63 1
wrdata trim.dat v(trimcode) i(vprobe)
let miss = abs(-i(vprobe) - 51.2u)
let best = 0
let index = 1
while index < 64
  if miss[index] < miss[best]
    let best = index
  end
  let index = index + 1
end
let trimcode = v(trimcode)
let trim = trimcode[best]
echo "trim = $&trim"

* codes at that trim, downwards
* The sweep starts at code 1023 because the cold operating point at code 0 fails Newton, gmin and source
* stepping, while at code 1023 plain Newton converges.
alter vtrim dc = $&best
dc vidx 95 0 -1
wrdata codes.dat v(code) v(pin) i(vprobe)
.endc
.end
