Design notes
============

Each entry is a design failure met while building igltrimdac, with its cause and its fix.

NC floating at C = 0
--------------------
With no coarse unit on NC (C = 0), NC was held only by picoamp leakage of the off switches and of MC1, so its
operating point was undefined. igl_core alone at code 0 then failed Newton, both gmin methods and source
stepping. A 2 nA sink on NC made the same operating point converge.

Fix: igl_bias has a keeper output (IKEEP) on NC, a 1:20 and then 1:50 mirror chain from the IBIAS diode that
sinks about 1.2 nA at typical. MC1 carries it at every code, so it adds a constant 0.02 to 0.04 LSB to the
output. That does not change DNL, and the zero-code current (1.24 nA at typical, from the core alone) stays
inside its 12 nA limit. It also keeps OA1 and MC1 in their loop at C = 0, which helps the 31 to 32 step.

DC operating points of the whole IP
-----------------------------------
Newton, dynamic and true gmin stepping and source stepping all failed on igl_analog from a cold start, and
ngspice then fell back to its transient operating point, which did not finish in 6 minutes. We found three
causes:

- The bench's ideal IBIAS source forced 2 uA into a node whose only conductance was an unbiased diode, so the
  first Newton step put NaN on IBIAS.
- Source stepping also scaled the bench's code and mode sources, so the control lines changed state partway
  through the ramp.
- With the latching level shifters in circuit, gmin stepping stalled near 5 uS.

A test with ideal shifters converged by gmin stepping in 1755 iterations.

Fixes: the bench's bias source and reference sink now run out of compliance at their rails, as real sources do.
Every control line is computed from indices divided by the source-stepping factor and drives the stepped supply.
The DC benches drive igl_dac (igl_analog without its shifters) through VDDA-level lines that stand for the
shifters' outputs. The shifters run in the whole bench at every corner and in blk_ls.

The DC benches still did not meet their run budget after these fixes: a sweep step that switched several lines
at once fell back to gmin stepping at 40 to 90 s a step. They were rebuilt as transients (see "DC benches as
transients" below).

Transient step limit in the whole bench
---------------------------------------
With ``tran 10n 235u`` and no maximum step, ngspice caps its internal step at the print step of 10 ns, so the
whole bench needed at least 23,500 timepoints, and a first run did not finish in 45 minutes. The deck now gives
a 200 ns maximum step and relaxes reltol to 1e-3 for this transient, which halved the timepoints of the first
15 us (1880 against 4376).

PMOS pin order in the first bias netlist
----------------------------------------
The first igl_bias netlist had its four PMOS with source and drain exchanged (the drain label sat on VDDA).
It was caught by reading the netlist before the first simulation and the labels were moved.

S_CAL as a PMOS
---------------
At about 1 V of mirror overdrive the summing diode sits at 1.0 to 1.15 V at the slow corner. A PMOS switch with
its gate at 0 V and its well at VDDA cannot carry 64 uA there, and with its well on its source it drops 0.21 V,
which leaves NOUT at 0.80 V, below the 0.85 V the DAC needs. S_CAL is an NMOS (10u/0.45u, gate CAL_EN), which
drops 15 to 90 mV. Its off leakage is negligible because its gate sits at least 0.9 V below its source.

Summing mirror matching
-----------------------
One 300 um2 device per side at L = 10 um (the model's longest) gave a ratio sigma of 0.108 %, because gm/I came
out near 2.8 per V rather than the 2 per V that a square law predicts at 1 V overdrive. Each side is now two
60u/10u devices in series (1200 um2), for 0.05 to 0.057 % from the device areas.

NSUM clamp
----------
A PMOS high clamp with its well on NSUM forward-biased its junction and drew 96 uA when off. The high clamp is
now an NMOS diode one threshold above the diode voltage, and the low clamp an NMOS gated by the cascode bias.
NSUM is therefore held within about 0.8 V below and one threshold above the diode voltage, not 0.2 V. Because
NSUM has about 10 MOhm to ground it settles rather than slews, and decisions still take 2.5 to 3.8 us at the
three corners with 2 pF on IREF.

OA1 floor clamp
---------------
OA1's output floor clamp follows INP and leaks exponentially. With the floor within 0.25 V of MC1's gate voltage
at one unit, the clamp's leakage cut OA1's loop gain to 38 dB at fast and 85 C. The floor was lowered to about
0.19 V above INP, and recovery from C = 0 still takes about 1.5 us at typical.

Logic in d_cosim
----------------
An adc_bridge with different in_low and in_high passes an unknown level between them to Verilog, which then saw
a second rising clock edge (0 to x to 1) and lost 13 cycles of calibration. The bridges now have one threshold.
The ivlng shim garbles ports wider than 32 bits, so igl_ctrl is connected port by port without a wrapper that
packs everything into one vector.

Downward steps during make-before-break
---------------------------------------
Keeping the old FINE during the overlap clock drops a downward step across a coarse boundary by up to 31 LSB
for one clock (256 to 255 showed 224). On a step down FINE now takes its new value on the overlap edge, and on
a step up it keeps the old value until the old select line falls.

Narrow trim fingers
-------------------
The first array built its trim segments from 0.476u/14u fingers, one width unit each at the cell's length. Narrow
devices carry less current per micron, so the segments of 1 to 32 fingers did not scale with their width, and the
31 to 32 trim step came out at 2.1 % of full scale against 0.63 % for an ordinary step. A 0.714u/21u finger next
to a 9u/21u unit still carried only 0.81 of a width unit (hand run, tt, 27 C).

The first fix kept the unit at 9u/21u and drew each trim finger at 1.1u/28u, which carries one width unit within
3 % at every corner. The review of that change then showed that the two geometries track differently over
temperature: at a fixed TRIM and an ideal 16 uA reference current the full scale fell by 0.8 % (TRIM 33) to 1.3 %
(TRIM 58) from 0 to 85 C at tt, ss and ff. A part calibrated cold would drift by that much when hot, and no row
sees it because every corner calibrates and measures at one temperature.

Fix: every matched device is built from one finger, 0.86u/24u. The unit is a 12-finger device, each reference
quarter 22 fingers and each trim finger a single one, so every ratio holds over temperature. The same hand run
gives a drift of +0.06 % to +0.09 % from 0 to 85 C. The finger's mismatch is about 1 %, and ten seeds each at
slow and fast put every trim step between 0.86 and 1.18 nominal steps (hand run on the schematic, bias cell and
array with NC and NF held at VREF).

That estimate was too kind. On the extracted array, 20 samples each at slow and fast (trim_array in the CI run of
the array's configuration) gave steps from 0.690 to 1.390, outside 0.7 to 1.3. A single finger's sigma is about
1.3 % there, over the 1 % budget of a trim width unit, and the 31 to 32 carry adds the errors of all 63 fingers.
Part of that spread came from the extraction. The kit draws each instance's width and length error once, so a
segment that our extraction merges into one multiplied device moves all its fingers' widths together. With every
trim finger written as its own device the same 40 samples gave 0.661 to 1.147, still one sample under 0.7. A
single finger is simply too small.

Fix: a trim width unit is four fingers, two in parallel over two in parallel, joined at a mid node of its own
(xfingK_J_mid). It has a finger's W/L and four times its gate area, so its sigma is half a finger's. In the kit's
PSP models the stack carries 1.019 to 1.023 times the current of one finger (fast to slow, at the reference's
gate voltage, small deck of the composite beside one finger). The trim range therefore grows by about 1.4
fingers, and TRIM 32 lands 0.7 finger wider than before. We kept the 24 um finger everywhere. A stack of 24.5 um
fingers would weigh 0.998 to 1.002, but it would leave the one-finger rule. In the layout a unit spans two site
columns, with its lower pair on the left and its upper pair on the right, so the middle strip grew by 13.2 um
and the array by 189 devices (875 in our extraction), which adds about 3,900 um2 of gate to VG. trim_array then
gave steps from 0.920 to 1.094 on the schematic (38 samples at slow and fast) and from 0.936 to 1.098 on the
extracted array (40 samples). At slow, seed 0, dc searches TRIM 6 and 7, six codes clear of the bottom.

The extra mid nodes made trim_array's DC sweep slow. At slow it took 22,226 Newton iterations, where single
fingers written as devices of their own took about 8,400. A binary count switches several segments at each
carry, so TRIM now follows a Gray code of the sweep index, which switches one segment a point, and the bench
puts the points back in TRIM order before it takes the steps. The figures are unchanged (1.00944 and 0.947312
in the same sample) and the iterations fall to 13,772. The first point still needs gmin stepping and each
other point about 230 iterations. None of vntol 1e-5, abstol 1e-10, gmin 1e-10, reltol 1e-3 or the sparse
solver in place of KLU changed that count, and without rshunt the sweep took 42,000 iterations for eight points.

VG settling and the SAR's bit period
------------------------------------
The larger units put about 11,000 um2 of gate on VG. After a 16-finger trim step the array current settles to
0.05 % in 2.0 us at typical, slow and fast and in 2.7 us at ff, 85 C with IBIAS at 0.8 (hand runs, transient
of the bias cell and array with NC and NF held at VREF). With 8 cycles a bit the synchroniser samples CMP 5 us
after the trial bit is set, which left the comparator about 2.3 us for a 0.05 % residual.

Fix: the SAR gives each bit 10 cycles, and the settle time at code 1023 after reset is cut from 20 to 12
cycles, because VG has been settled since power-up and the first bit's own 10 cycles add to it. The logic bench
gives DONE 85 cycles after RST_N rises.

SAR phase counter
-----------------
Widening the phase counter from 3 to 4 bits for the 10-cycle bit left it counting to 15 and wrapping, where the
3-bit counter had wrapped at its last phase by itself. Each bit took 16 cycles and DONE came after 115 cycles.
The logic bench failed every calibration on its 100-cycle limit. The counter is now cleared at the bit's last
phase.

Pin current at release
----------------------
With REL rising one clock before HOLD fell, NOUT and NDUM were still joined when the pin was connected, so at
code 0 the pin sank unit 0's whole current (1.6 uA, 32 LSB) through S_HOLD for a clock (whole bench at typical,
87 to 88 us).

Fix: HOLD falls and OA3_EN rises one clock before REL. Between CAL_EN falling and REL, NOUT and NDUM droop
toward VSS because unit 0's current still flows into them, so OA3 starts with its input below its range. The
OA3 bench's start-up case (input at 0 V, 1.6 uA and 0.5 pF on the output, then a step to 0.9 or 2.6 V) shows it
following within 10 mV after 1.5 us at typical, 2.4 us at slow and 1.1 us at fast. The logic therefore waits
three clocks after REL before it applies the user's code and raises DONE.

DC benches as transients
------------------------
A DC sweep step that moves a coarse cell or turns a trim segment off fails Newton, and a restart from zero costs
thousands of iterations. The DC benches (dc, fsvout and leak) are therefore two transients each, written by one
generator (benches/dc_fixture.tcl). The first runs the trim search: the IP enters calibration in a fixed order,
and for each bit the trial is set, the array and comparator settle for 10 us and a bench sample-and-hold keeps
CMP. The second measures the codes or pin voltages at the TRIM found, with every control change cut into
breakpoint segments and each point taken at the end of a 40 us dwell. Both start from an operating point found
through a table of nodesets, one table per corner.

What failed on the way, each measured:

- A failed transient step is fatal, because ngspice retries from the failed iterate.
- Start-up from 0 V died every time (at VDDA near 0.5 V as the cell chain resolved, or in OA1 and OA2 start-up),
  also with ``.ic`` on the cell logic, which cannot set PSP's internal nodes.
- A cold operating point took about 60 s and 6,589 iterations at typical and did not converge in 15 minutes at
  slow. A nodeset on all 449 nodes converges in 15 to 43 iterations, but a typical table falls back to gmin
  stepping at slow, hence one table per corner.
- Opening REL first drained NOUT with full scale and the run died. Closing CAL_EN with the pin at 0.9 V let the
  summing diode source into the pin. Entering calibration with the pin at 2.6 V works.
- CMP_EN also powers the IREF cascode, so gating it per decision swung NSUM between 2.96 V and 0.27 V and the run
  died.
- In the search, trtol 1000, 20 and 50 died, and so did trtol 7 alone once at fast and in one typical seed. A
  50 ns step cap with trtol 7 passed every run.
- A coarse step in 5 breakpoint segments died in a typical seed near code 448; 10 segments passed. Pin ramps of
  1 us in 10 segments and of 4 us in 2 died as OA3 slewed; 4 us in 5 passed.
- KLU made both transients crawl in sub-picosecond steps. reltol 1e-3 and a 30 us dwell saved under 5 %.
- A leak run that read code 0 one dwell after the step from 1023 was 2.2 nA off, because the pin current settles
  at about 20 us a decade after 31 cells turn off at once. That dwell is now eight times as long.

The points were checked against converged operating points: the transient was stopped at the end of a dwell,
its node voltages written with ``wrnodev``, and an operating point solved from them. At typical the two agree
within 2.2 pA after a coarse step, a fine jump, a pin ramp and the trim change (0.65 pA on the extracted array).

The extracted array's cost
--------------------------
Once the array was drawn, a dc run on signoff's extraction took 694 s against about 220 s on the schematic. The
cost is device evaluation, at about 9 us a device and iteration: Magic's flat netlist has 1,947 devices, because
each of the 58 dummy sites extracted as 12 devices and each unit as 12 fingers. Its 4,335 capacitors are not the
cost: without them a 20 us stretch took 19 ms an iteration against 20 ms.

Each dummy site is now drawn as one device (one diffusion under the gate plate), which brought a run to 386 s
with unchanged figures. The benches now simulate our own extraction (layout/extract.tcl and
layout/pex_netlist.tcl): Magic merges parallel fingers of one size into one multiplied device, as the schematic
has them, the shorted dummies are dropped, and the cells' inner nets get their schematic names so that the
benches' nodesets reach them. Without those names the starting operating point fell back to gmin stepping and
the slow run did not finish its search in ten minutes. With them a dc run takes about 283 s (755 devices).

The kit's ``klu`` option was tried on the extracted array: the operating point was quicker, but both transients
crawled at 0.2 ps a step.

Level shifter with VDDD absent
------------------------------
Without VDDD, the input inverter gives 0 V to both pull-downs, so M4 and M6 are both off and Y floats (0.97 V at
typical, 0.81 V at slow, 1.12 V at fast). The OUTB inverter then drew 58.3, 12.1 and 118 uA a shifter.

Fix: a 0.3u/1u NMOS keeper pulls Y to VSS while X is high. A shifter now draws 1.8 pA, 0.04 pA and 0.27 nA
without VDDD. The keeper's size sets a window: at typical, VDDD 1.08 V against VDDA 3.6 V, the delays IN to OUT
(rise and fall) and IN to OUTB (rise and fall) were, in ns:

.. list-table::
   :header-rows: 1

   * - keeper
     - OUT rise
     - OUT fall
     - OUTB rise
     - OUTB fall
   * - none
     - 2.09
     - 5.37
     - 2.11
     - 5.94
   * - 0.3u/0.45u
     - 2.09
     - 5.43
     - 2.11
     - 5.80
   * - 0.3u/1u
     - 2.12
     - 5.47
     - 2.11
     - 5.88
   * - 0.3u/2u
     - 2.16
     - 5.55
     - 2.11
     - 6.02
   * - 0.3u/4u
     - 2.25
     - 5.69
     - 2.11
     - 6.25

A shifter that loses VDDD while its input is high keeps its state (X is held near 0 V by leakage), so REL stays
closed if VDDD fails during operation. Only the power-up case is covered.

Whole bench time
----------------
Most of the whole bench's timepoints (12,414 of 15,330) lie within 60 ns after a clock edge, because each corner
of the clock source cuts the time step and it then has to grow again. A quiet cycle costs 51 to 53 points. Tried,
each against the sign-off deck:

- A clock from an XSPICE ring with nothing to shorten the step died at the first output change (7 us). With a
  step-shortening pulse before each edge it died at 59 us, with KLU and with the sparse solver.
- 1 ns clock edges took 3,203 points to 40 us against 3,038.
- A sawtooth clock (5 ns rise, no corner on the fall) with KLU took 12,136 points and 603 s with every figure
  unchanged, but died at slow at 172 us and 132 us. With the sparse solver it died at typical at 203 us. With
  itl4 = 50 and a 100 ns maximum step it passed typical and slow and died at fast at 16 us.
- ``set xtrtol`` did not help: ngspice lowers trtol to 1 whenever XSPICE devices are present, and overriding that
  died at 0.3 us.
- A clock high for 50 ns of each microsecond, so that the falling edge comes while the steps are still short
  (igl_ctrl uses rising edges only; hand runs of CI's decks, extracted array), took 18,145 and 18,176 points at slow and fast against 18,627 and 18,449 with
  the 50 % clock, and died at typical at 19.2 us, 0.2 us after a rising edge. The falling edges are not the cost.

The deck is therefore unchanged: a 50 % clock, the sparse solver and a 200 ns maximum step. It takes about
15 minutes a corner.

Layout rules met in the array
-----------------------------
- The kit's deck flagged TGO.e and TGO.f where the logic's n-diffusion overhung the gap between neighbouring
  mirror devices. A p-tap strip between sites fixed it and adds substrate ties.
- Magic, writing the layout hierarchically, reports parent and child disagreeing on the thick-oxide layer, so the
  GDS is written flat.
- Metal1 wider than 0.3 um needs 0.22 um spacing, via1 needs metal1 at least 0.21 um wide, and metal2 and metal3
  need 0.144 um2 of area, so the pin stacks use flat 0.58 by 0.25 um pads.
- On the extracted array a plain DC sweep of TRIM failed at 7 to 8 (gmin, source and transient fallbacks all
  failed). ``rshunt = 1e10`` let it converge with no fallback, and a cold start that needed the fallbacks could
  land about 1 % off, so trim_array solves TRIM 0 twice and keeps the second point.

Whole bench power-up on the extracted array
-------------------------------------------
With our own capacitance extraction of the array the whole bench died at slow 0.36 us into the VDDA ramp
(timestep too small at IBIAS, VDDA near 0.5 V), while the same deck had passed with an earlier extraction. Neither
a bias current held off until VDDA is up, ``rshunt`` of 1e10 or 1e12, nor a gmin of 1e-10 got past that point.
A 10 ns maximum step or reltol of 1e-4 did, but on the whole run they would cost too much. The deck now has a
pulse source with edges every 10 ns for the first 2.2 us, whose breakpoints keep the steps short only while VDDA
ramps. A hand run of the slow deck with it passed the first 6 us (2,162 points).


Strap resistance of the array
-----------------------------
The layout script reports the resistance of every VSS, NC, NF and VG strap segment, up to 5.6 ohm from a port to
a unit, and layout/strap_netlist.tcl writes the schematic array with those resistors in place. ``make dc-straps``
runs dc at typical on mismatch samples 1 and 2 of seed 0, once with the straps and once without, both on the
schematic array.

.. list-table::
   :header-rows: 1

   * - sample
     - straps
     - TRIM
     - DNL (LSB)
     - INL (LSB)
     - untrimmed error
     - full-scale error
   * - 1
     - without
     - 31
     - 0.068
     - 0.547
     - -0.667 %
     - +0.115 %
   * - 1
     - with
     - 32
     - 0.070
     - 0.539
     - -0.653 %
     - -0.653 %
   * - 2
     - without
     - 30
     - 0.065
     - 0.663
     - -1.587 %
     - -0.013 %
   * - 2
     - with
     - 30
     - 0.070
     - 0.669
     - -1.573 %
     - +0.015 %

The straps move DNL by at most 0.005 LSB and INL by at most 0.009 LSB, against the 0.1 to 0.3 LSB that the
review feared. They raise the untrimmed full scale by 0.014 %, which in sample 1 was enough to move the search
from TRIM 31 to 32. That result, -0.653 %, is the one-sided search's expected edge at d = 0.65 %.

Crossings of the operating ranges
---------------------------------
``make crossings`` runs every block bench once at each crossing corner of benches/crossings.toml, nominal
devices, on the schematics and the extracted array. The corners are slow and cold (ss, 3.0 V, 0 C), fast
and hot at the lowest supplies (ff, 3.0 V, VDDD 1.08 V, 85 C), passives against transistors (ss with the fast
resistors and capacitors, ff with the slow ones), IBIAS at 0.8 on the fast process and 1.2 on the slow one, slow
and hot at high bias (the summing diode's least headroom) and sf at 0 C (the shifter's weakest pull-down against
its strongest latch). Every block works at every crossing and no row is missed. The figures below are from the
run on the four-finger trim units and the sorted extraction (build/signoff/crossings-blocks); of the block
benches only trim_array's figures changed from the first run.

.. list-table::
   :header-rows: 1

   * - bench
     - worst figure
     - corner
   * - stab_oa1, stab_oa2
     - phase margin 58.7 and 62.8 deg
     - ff, 3.0 V, 85 C
   * - stab_oa3
     - phase margin 49.3 deg (54.7 at ss with IBIAS 1.2)
     - ff with IBIAS 0.8
   * - comp
     - 4.34 us to decide 0.05 % after a 25 % step, trip within 0.007 % of IREF / (1 + d)
     - sf, 0 C
   * - blk_ls
     - 8.6 ns falling delay, power-up output below 3.2 mV with VDDD absent
     - ss, 85 C, IBIAS 1.2
   * - blk_outsw
     - S_REL 665 ohm
     - ss, 85 C, IBIAS 1.2
   * - vddd_off
     - 45.5 uA from VDDA with VDDD absent (limit 80 uA)
     - ff with the slow passives
   * - trim_array
     - steps 0.996 to 1.004 nominal (no mismatch), full scale 32.1 to 83.4 uA over TRIM 63 to 0
     - every crossing

The same target runs dc on mismatch samples 1 and 2 of seed 0 at the three crossings that move the trim and
the summing diode most. In the first run of the target, on single trim fingers, ff with IBIAS 0.8 died in
sample 2. Run again on the four-finger trim units with the sorted extraction, both ff samples with IBIAS 0.8
died in the measuring transient, about 0.2 us after a move from 992 to 991 and from 864 to 863 at 2.6 V (time
step too small, reported at IBIAS). Saving every node up to that point showed OA3 recovering from the fine
current leaving NDUM: its first stage rose from 3.24 to 3.47 V against VDDA at 3.6 V and NDUM from 2.69 to
2.76 V within 0.17 us, while the time steps had grown back to 80 to 160 ns. A measuring transient with trtol 50
passed that sample with 8,219 points (trtol 7: 12,937) against about 5,900; a tail of four segments (100 ns to
800 ns) after the move died later, at 581 us; six segments of 50 ns to 1.6 us passed. benches/dc_fixture.tcl now
ends every move that changes the coarse code with those six segments. At typical, slow and fast, samples 1 and 2
(build/signoff/tail6), that costs 12 % more points but 5 % more Newton iterations, TRIM is unchanged, INL moved by at
most 0.0002 LSB and DNL by at most 0.014 LSB. At typical, sample 1, the only settled point that moved by more
than 0.05 nA is code 31 at 2.6 V (0.67 nA), where the first coarse cell turns off and NC is left to the keeper:
its 40 us dwell is not quite settled, and with the longer tail it settles for 3.15 us more. With the six-segment tail all six crossing runs
(build/signoff/crossings-dc) gave figures within every row: TRIM 52 to 54 with an untrimmed error of +17.0 to
+18.4 % at ss with IBIAS 1.2 (cold and hot), and TRIM 7 to 8 at ff with IBIAS 0.8 (-20.7 to -21.3 %), so the
search keeps at least seven codes at either end. DNL reached 0.133 LSB, INL 0.925 LSB and the full-scale error
0.51 %.

OA3's margin at ff with IBIAS 0.8 is the smallest in the design, 4.3 degrees above the limit. It is kept as it
is because no sign-off corner reaches it, and it is the first thing to look at if the bias range widens. The
comparator's slowest decision (4.34 us) and VG's settling after a trim step (up to 2.8 us) together stay within
the SAR's 10-cycle bit.

DC bench time
-------------
After the merged extraction a dc run still took 257 to 322 s against its 240 s budget. Breakpoints set the cost:
after each one ngspice cuts the step to a tenth of the gap and then at most doubles it, so a dwell after a code
move costs about 18 points, a pin ramp about 21 and a dwell after a ramp about 12, and the measuring transient
cannot go much below 16,000 to 20,000 iterations at 8 to 9 ms each. Two knobs of benches/dc_fixture.tcl
were tried, each checked against the same runs with the old knobs (three corners, two mismatch seeds each at
slow and fast, fsvout at 0 and 85 C, leak at fast, array with single trim fingers). The table has both knobs
changed. Neither survived the four-finger trim array, so the deck runs with its old knobs:

.. list-table::
   :header-rows: 1

   * - run
     - before
     - after
     - Newton iterations
   * - dc slow
     - 271 s
     - 228 s
     - 27,840 to 25,379
   * - dc typical
     - 267 s
     - 229 s
     - 30,712 to 28,045
   * - dc fast
     - 260 s
     - 210 s
     - 30,123 to 25,752
   * - fsvout slow, 0 and 85 C
     - 88 and 83 s
     - 49 and 47 s
     - 8,724 to 6,579
   * - leak fast
     - 113 s
     - 73 s
     - 12,104 to 10,320

Every TRIM is unchanged and every printed figure agrees within 0.005 LSB and 0.00001 %. Single settled points
moved by at most 0.04 nA. The changes and what was tried beside them:

- A search step cap of 200 ns instead of 50 ns, with trtol 7 kept, took the search from 73 to 96 s down to 35
  to 58 s in those runs, with the comparator flipping at the same times. A 500 ns cap saved only 330 more
  iterations at typical, and trtol 20 with it died at fast at a comparator flip. In the 60 runs of CI on the
  four-finger trim array, two died in the search with the 200 ns cap (fast sample 14 at 49 us and slow sample 3
  at 61 us, time step too small at IBIAS), so the cap is back at 50 ns.
- A coarse step cut into 5 segments of 2 ns instead of 10 passed those runs and saved 600 to 4,000 iterations.
  Three segments died at fast (288 to 287, 3.3 ns each) and at a slow seed (768 to 767, 2 ns each), and three in
  the calibration's S_REL and comparator enable died at the comparator's power-up. Once the trim units had four
  fingers, the five-segment deck died at slow in sample 1 of seed 0 at the fine step from 703 to 672 (time step
  too small at IBIAS), a run that had passed with ten segments. The deck is back at ten segments.
- Shorter trials were not run: at typical the last bit settles 3.4 us into its trial and NOUT still drifts after
  5 us, so a 3 us trial would have found TRIM 30 instead of 31.
- No tail after a change saved 130 iterations but moved single points by up to 0.39 nA. One-segment stages of
  50 ns died at slow (96 to 95). Pin ramps in 2 or 4 segments died (typical at code 992, slow at code 0). A
  40 us maximum step changed nothing, because dwell steps never grow past about 20 us. itl4 = 30 did not save the
  three-segment step. KLU did not get the measuring run past its operating point in 3.5 minutes.

The four-finger trim units then added 120 devices to the extracted array (875), which costs about as much again:
dc at slow, seed 0, took 77 + 307 s and 87 + 295 s for its two transients with the old knobs, on a loaded
machine. The 240 s budget is missed, and the 150 s aim is out of reach with these knobs.

Every death above was reported as "time step too small, trouble with node ibias", which first pointed at the
bias input. It does not: ngspice names the first node, in equation order, that failed its convergence test,
and IBIAS is the first top-level node that no source holds. Where a run dies the whole solution has gone
astray. Two hand runs of the search with the 200 ns cap (schematic blocks, extracted array) showed it: fast sample 14, which died in CI's run, passed
with the bench's ideal 2 uA source and died at 49.27 us with a source that leaves compliance smoothly at VDDA
(the whole bench's), 1.2 us into bit 2's trial, where the comparator flips. Slow sample 3 passed with both. A
death is a time step across a fast event, the comparator's flip or a cell's logic, after which Newton fails and
ngspice retries with an eighth of the step from the failed iterate: the kit's models are compiled Verilog-A
(OSDI), which read their terminal voltages from the last iterate, so ngspice's predictor does not reach them.
Which runs die therefore follows rounding, and the capacitors' order in the extracted netlist changed from
build to build (see "Order of the extracted capacitors"). A setting is only kept once it has passed all of CI's
60 dc runs.

Order of the extracted capacitors
---------------------------------
Two builds of the same layout gave the same 875 devices in the same order but their 4,541 capacitors in
another order and with their two nets swapped at random, because Magic writes coupling capacitors from a hash
table. The order of a netlist's elements sets the sparse solver's pivot order, so every build simulated with
other rounding, and a dc or whole run that lives or dies by rounding (see "DC bench time") could pass in one
build and die in the next. layout/pex_netlist.tcl now writes each capacitor with its nets in sorted order,
sorts them by nets and value and numbers them afresh; two extractions in a row give byte-identical netlists,
and tests/pex_netlist.test feeds it the same capacitors in two orders. The dc runs of typical sample 1 and
slow sample 2 made by hand (build/signoff/tail6) and by the next CI run on a clean clone wrote byte-identical
data files, so a run that dies in CI now dies the same way by hand.

Trim bench sweep
----------------
trim_array sweeps TRIM over 0 to 63 in Gray order as one DC sweep, and each code that switches a segment took
Newton about 150 iterations from the previous code's solution (10,059 in all at fast, sample 1). The switching
segment's lines now ramp between two codes over eight sweep points, and only the points at whole codes are
measured. On the extracted array, in ``signoff run signoff/igl_coarse_array.toml`` (build/signoff/array-check),
the fast samples took 3,765 to 4,738 iterations against 7,223 to 11,467, with both rows' figures within 0.00004
of the earlier CI run. At slow the ramp saves nothing (12,622 to 29,929 iterations against 13,772 to 19,799):
there each
point needs about 200 iterations whichever way it is approached, also without KLU. The slow figures moved by
-0.0026 to +0.0027 (largest step 1.0987, smallest 0.9371, against 1.0978 and 0.9362): at 0 C the nets held
only by leakage and the 10 GOhm shunts settle where the path leaves them, within Newton's tolerances. A 1 GOhm
shunt did not speed the slow sweep (14,670 iterations) and moved the smallest step from 0.947 to 0.916, so
the shunt stays at 10 GOhm.

The slow sweep was slow because of the bench's own ramp. TRIMn and TRIMBn moved together, so in the middle of
every switching segment's ramp its switch and its off clamp both conducted and shorted VG to VSS (0.09 V at
slow, sample 1, TRIM 2.5). VG then came back by 0.84 V in one sweep point, and those points took 100 to 1,300
iterations each, 11,353 of the run's 13,432, with gmin stepping at three of them (the "singular matrix" at a
cell's NP2 node only followed the overshoot). A falling switch gate also has to cross the knee where DT starts
to follow it in steps of about 0.1 V: 0.2 V steps there took over 1,400 iterations from a nodeset start and
0.1 V steps 3 to 6. The sweep now runs over 24 points a code, the falling line of a segment moves before the
rising one, and a falling switch line takes 20 steps from 0.65 to 0.1 of VDDA. Per-point iteration counts came
from ngspice's shared library driven point by point (a scratch script, not kept).

.. list-table::
   :header-rows: 1

   * - run
     - iterations before, after
     - time before, after
     - trim_step_max before, after
     - trim_step_min before, after
   * - slow, sample 1
     - 13,432, 5,810
     - 123 s, 71 s
     - 1.01071, 1.00944
     - 0.948602, 0.947313
   * - slow, sample 2
     - 12,622, 5,411
     - 117 s, 69 s
     - 1.09875, 1.09778
     - 0.956374, 0.955237
   * - slow, sample 3
     - 16,001, 5,782
     - 248 s, 74 s
     - 1.08299, 1.08114
     - 0.955308, 0.953080
   * - slow, sample 4
     - 14,223, 5,529
     - 236 s, 68 s
     - 1.07912, 1.07741
     - 0.978127, 0.976333
   * - fast, sample 1
     - 3,958, 5,757
     - 47 s, 71 s
     - 1.00680, 1.00681
     - 0.958085, 0.958094
   * - fast, sample 2
     - 3,898, 5,739
     - 47 s, 71 s
     - 1.08803, 1.08804
     - 0.966643, 0.966649

The slow step figures moved by 0.001 to 0.0022, fs_trim0_ua not at all and fs_trim63_ua by 0.3 to 0.5 nA,
the size of a reltol of 1e-4 on one code's current. Fast samples 1 and 2 moved by at most 1e-5. Fast got
slower, because its points took 2 to 4 iterations either way and there are now three times as many. The
before times of slow samples 3 and 4 were taken beside other runs. Failed on the way: lines in four points
each, break before make (276 to 612 iterations at the knee, gmin stepping in both samples); the switch in
seven even points of 0.43 V (8,189 iterations at slow, and 294 s at fast, past the 5-minute cap); 16 points
a code with 0.2 V steps (10,129 and 11,055 iterations, three fallbacks each); an ``op`` after ``alter``
(about 780 iterations from a cold start every time).

DC bench time on the slower machine
-----------------------------------
On the slower of our machines (Xeon at 2.0 GHz) a Newton iteration of igl_dac takes about 20 ms against 6 to
9 ms on the other, and a dc run took 595 to 690 s with eight runs at once (build/signoff/base_typical,
base_slow and base_fast, mismatch samples 1 and 2). ``rusage all`` on the search of typical sample 1, run
alone, gives 8,577 equations (the PSP instances keep internal nodes), 7,447 iterations over 2,796 time points,
88 s of device load, 26 s of factoring and 7 s of solving. Device evaluation sets the cost, so only fewer
iterations help.

The measuring transient of typical sample 1 had 6,601 points: 31 coarse steps of 98 points and a dwell of 13
each, 67 pin ramps of 21 and 32 fine jumps of 14. After each breakpoint ngspice cuts the step to a tenth of
the gap to the next one, so every ramp segment costs about four points, and then the steps double back to
20 us. Two of the changes need no small steps:

- A fine jump (31 lines at once, no coarse cell moving) converges by Newton from the last point, so it now
  gets a single breakpoint and no segments. The dwell flag stays low for 8 us while the steps grow back
  from 2 us.
- The pin moves 0.1 V per time step, with the ramp's segments doubling as the steps do (2, 4, 8 and 16 us,
  then 20 us), so a ramp needs only its first breakpoint.

The lines are behavioural sources, because a PWL voltage source sets a breakpoint at every corner of its own.
The measuring transient then has 4,933 points (coarse steps 98 and 10, pin ramps 17 and 3, fine jumps 2 and
3), and a dc run takes 15 to 17 % fewer Newton iterations, in build/signoff/n1_typical, n1_slow and n1_fast:

.. list-table::
   :header-rows: 1

   * - run
     - iterations before, after
     - longest of the two runs before, after
   * - typical, samples 1 and 2
     - 31,575 and 33,878, 26,267 and 28,751
     - 632 s, 555 s
   * - slow, samples 1 and 2
     - 30,735 and 31,481, 25,793 and 26,705
     - 690 s, 603 s
   * - fast, samples 1 and 2
     - 30,549 and 32,745, 26,040 and 28,219
     - 595 s, 545 s

The searches are unchanged to the iteration, and so is every TRIM. DNL moved by at most 0.0004 LSB, INL by at
most 0.006 LSB (typical sample 1, 0.4834 to 0.4774 LSB) and the full-scale errors not in their five printed
digits. Single settled points moved by up to 0.57 nA (typical sample 1, code 383 at 0.9 V). fsvout at slow
gave 0.13844 and 0.067242 LSB and leak at fast 2.1566 nA, as in the last CI run. Their search now takes most of
their time (fsvout at 0 C: 9,341 iterations, 611 of them measuring).

Tried and dropped, each in hand runs of the measuring transient at the searched TRIM or in ``signoff sim``:

- ngspice's behavioural ``pwl()`` carries the slope of its last segment on past its last point. Without a flat
  end point a column line reached 520 V 1.7 us after its last change (hand run at slow), and all six dc runs
  died within 0.6 us of a coarse step with the old knobs otherwise unchanged. Each line now ends with a flat point at
  1 s. Runs made before that fix died of it and are not counted below.
- The pin in one step of 1.7 V died in the first ramp, also with itl4 = 40. Steps of 0.25 V died near 1.4 V at
  typical and slow.
- Coarse steps with the fine code held, and the fine jumps made apart from them, so that both codes of each
  coarse state are reached by jumps: slow samples 1 and 2 passed with 26,020 and 26,379 iterations, no
  cheaper than the order kept.
- A step limiter for the search: an isolated behavioural sine on a capacitor, whose truncation error would cap
  the step only while the comparator can flip. In a small deck a quadrature pair at 1 MHz held the steps to 22
  to 41 ns. The comparator can flip up to about 4.3 us into a 10 us trial, so the saving would be under a
  quarter of the search's points. It was not built.

Coarse steps now make two thirds of the measuring points and the search a third of a run's iterations. Both
keep the settings that passed CI (ten 1 ns segments and six tail segments, a 50 ns step cap in the search),
because every faster setting tried before died in some run.

Second draw of mismatch samples
-------------------------------
``make dc-second-draw`` runs dc over samples 20001 to 20020 (seed 2) at each corner with the settings above
(build/signoff/dc-second-draw, eight runs at once). Every typical run and 19 of the 20 slow runs gave their
figures:

.. list-table::
   :header-rows: 1

   * - corner
     - runs with figures
     - worst DNL
     - worst INL
     - worst full-scale error
     - untrimmed error (TRIM)
   * - typical
     - 20 of 20
     - 0.157 LSB
     - 1.161 LSB
     - 0.584 %
     - -2.9 to -1.1 % (29 to 31)
   * - slow
     - 19 of 20
     - 0.191 LSB
     - 1.180 LSB
     - 0.761 %
     - -22.6 to -21.1 % (6 to 7)
   * - fast
     - 8 of 20
     - 0.126 LSB
     - 1.105 LSB
     - 0.548 %
     - +17.3 to +19.1 % (53 to 55)

Slow sample 20018 died in the search, 69.49 us into the run, 1.5 us into the last bit's trial (time step too
small). The search is the same transient as before these changes: the deck of the last CI run, rebuilt with the
old generator, died at the same time after the same 8,117 iterations. It is the death that the 50 ns step cap
was chosen against, and this draw shows that the cap does not rule it out. Fast samples 20009 to 20020 were
stopped by the 15-minute cap of the time, because a clean-clone ``.ci/run`` was started beside the draw and
each run slowed to over twice its time. They were not run again in this session. Both are listed in
signoff/pending. The fast runs that finished took 26,861 to 28,299 Newton iterations.

Time of CI
----------
The clean-clone ``.ci/run`` of the commit with the new DC method (fc25190, HOME an empty folder) ran on the
slower machine while the last twelve runs of the second draw still shared it for its first 40 minutes. It passed
in 7896 s, with bench runs of 891 CPU-minutes (dc 707 in 60 runs of up to 1,011 s, whole 154 in three runs of up
to 3,097 s, trim_array 106 in 40 runs of up to 208 s) and 894 for ``make check``. Every dc figure agrees with
the CI run before: DNL 0.1407 LSB, INL 1.291 LSB, full-scale error 0.643 %, untrimmed -22.6 to +19.2 %,
fs_vs_vout 0.1384 LSB and leakage 2.157 nA, and trim_array gave 1.0068 to 1.0978 and 0.9361 to 0.9958.
Per-sample figures of that earlier run were not kept, so only these worst figures were compared. The times
are high because of the shared machine, and the caps now cover three times them.

CI's budget is 50 minutes on 8 cores and 360 CPU-minutes for all bench runs. The ``.ci/run`` on a clean
clone of the commit that sorted the extraction and added the tail segments (HOME an empty folder) took 3569 s,
and its bench runs added up to 383 CPU-minutes: dc 280 (60 runs of 239 to 335 s of ngspice time), whole 53
(1042 to 1089 s a corner), trim_array 37, the rest 13. ``make check`` as a whole took 388 CPU-minutes. The next
one, two commits later with byte-identical figures, took 3477 s and 386 CPU-minutes (dc 292, whole 47 with at
most 963 s a corner, trim_array 35): the times move by a few percent from run to run. The run
before, on the random capacitor order, single tail and one-jump trim sweep, took 3672 s and 401 CPU-minutes.

signoff starts the benches in the order of the locked rows, so dc's 60 runs start first and whole only when the
last of them start: in this run whole ran from 2031 s to 3186 s, alone on three cores for its last 860 s. The
wall time is therefore about the array's sign-off (300 s), dc's share of eight cores (about 2000 s), one whole
run (about 1080 s) and the planted faults (60 s). Reaching 50 minutes needs about 600 s off that path. What was
tried for it, each recorded above:

- dc: a 200 ns search cap and five-segment coarse steps (DC bench time), together 14 to 19 % faster, each
  dying in some runs. On the sorted extraction, where a run's fate no longer changes from build to build, the
  search alone was run once more with the 200 ns cap for all 60 samples and the six crossing runs: three died
  (fast samples 9 and 14 at 49 us, typical sample 7 at 11 us), so the cap stays at 50 ns; a measuring transient with trtol 50 or 7 (crossings), 1.4 and 2.2 times the points.
- whole: an XSPICE clock, 1 ns edges, a sawtooth clock with KLU, the sparse solver or a 100 ns step cap, and a
  clock high for 50 ns a cycle (whole bench time): each died at one corner, and 1 ns edges and the short clock
  pulse did not save points.
- trim_array: the ramped sweep (trim bench sweep), kept; it took the array's sign-off from about 370 s to 300 s.

The budgets stay missed, listed as review_ci_budget, review_r1_dc_budget and review_r2_whole_budget in
signoff/pending, with these figures as the best so far.
