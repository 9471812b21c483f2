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

The DC benches still do not meet their run budget. After a good cold start, a sweep step that switches several
lines at once (several trim bits, or a coarse step with 31 fine lines) still fails Newton and falls back to gmin
stepping, at about 40 to 90 s a step. A Gray-order trim sweep, which switches one segment a step, did not avoid
it, and neither did 500 iterations a point. A leak run at fast did not finish in 20 minutes. The DC rows have no
figure yet and are listed. A transient operating point (``optran``) was also tried: 3 us runs left NF far
from VREF, and longer ones did not finish in 8 minutes.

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
