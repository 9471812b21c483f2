igltrimdac datasheet
====================

igltrimdac is a 10-bit current-sinking DAC with a 50 nA LSB (51.2 uA full scale at code 1024, 51.15 uA at code
1023). It calibrates its full scale against an external 51.2 uA reference at power-up and then sinks code x 50 nA
from IOUT. It is monotonic by construction: a coarse step moves one unit from the fine divider's input to the
output, which can only add current.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
     - unit
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 85
     - C
   * - IBIAS, sourced into the pin
     - 1.6
     - 2.0
     - 2.4
     - uA
   * - IREF, sunk from the pin during calibration
     -
     - 51.2
     -
     - uA
   * - IREF pin voltage during calibration, set by the IP: slow, typical and fast corner
     - 0.29
     - 0.35
     - 0.43
     - V
   * - IOUT voltage, after release
     - 0.9
     -
     - 2.6
     - V
   * - CLK
     -
     - 1
     -
     - MHz

The IREF pin is the source of the summing mirror's cascode, so the IP sets its voltage; the figures are the comp
bench's at its trip point (schematic, one run at each corner). The reference must sink 51.2 uA with its terminal at
that voltage.

The calibration holds the ratio of full scale to IBIAS, so after calibration the full scale moves in proportion to
any change of IBIAS. IBIAS must keep its value from calibration, or a new calibration is started with RST_N.

RST_N must be held low until VDDA, VDDD and IBIAS are valid (the integrator's power-on reset). With VDDA up, while
RST_N is low the pin is isolated and the DAC is idle, with or without a clock. Every level shifter powers up with
its output low when VDDD is absent and REL is active high, so once VDDA is up the pin stays isolated in either
supply order. IOUT must not be held above VDDA, also before VDDA is up, because the output switch's PMOS has its n-well
on VDDA and its junction then conducts from the pin into VDDA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
   * - VDDA, VSS
     - supply
     -
     - analog supply and ground
   * - VDDD
     - supply
     -
     - logic supply
   * - IOUT
     - analog
     - VDDA
     - DAC output, sinks code x 50 nA after release
   * - IBIAS
     - analog
     - VDDA
     - 2 uA bias input (+-20 %)
   * - IREF
     - analog
     - VDDA
     - 51.2 uA calibration reference, clamped to VSS after calibration
   * - CLK
     - input
     - VDDD
     - 1 MHz clock
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, low active; its rise is synchronised and starts a calibration
   * - CODE[9:0]
     - input
     - VDDD
     - code, sampled on every rising clock edge after DONE
   * - DONE
     - output
     - VDDD
     - calibration finished and the pin released
   * - CAL_SAT
     - output
     - VDDD
     - the trim ended at 0 or 63
   * - TRIM_OUT[5:0]
     - output
     - VDDD
     - trim code found by the calibration

Start-up sequence
-----------------

After the synchronised rise of RST_N the logic forces code 1023, joins NOUT to the dummy node, connects the DAC
to the summing mirror and enables the comparator. The SAR waits 12 cycles and then decides the six trim bits from
the MSB down, 10 cycles a bit, because the array's gate node takes up to 2.7 us to settle after a trim step. The
release then takes one clock edge a step: the comparator is disabled, the code goes to 0, the mirror is
disconnected, HOLD opens together with OA3 starting, and REL closes the output switch. Between the mirror opening
and REL, NOUT droops toward VSS, so at REL the pin only charges it (about 0.36 pC at typical) and never sinks
unit 0's current through the dummy node. Three cycles later, once OA3 has lifted the dummy node to the pin's
voltage, the user's code is applied and DONE rises, 84 cycles after RST_N rises in the whole bench (limit 100).

Code changes
------------

A new code is applied on the clock edge after it is sampled. When the coarse part changes, the new row or column
select line rises one edge before the old one falls. Chain positions are numbered in snake order, so a one-step
change moves exactly one line and the overlap keeps the old code for that clock. A code change that moves both the
row and the column, a jump into the next row included, can select a lower cell for one clock, so for that clock
the current can fall below the lower of the two codes.

Switching transients
--------------------

The pin shows narrow current spikes when the output switch closes at release and at code changes (141 uA peak
sourced at typical into 20 kOhm and 5 pF, 0.013 pC of sourced charge at release and 0.036 pC after a second
reset). With the pin held near 0.9 V through 1 kOhm the peak reaches 1.4 mA at the fast corner, for 0.27 pC.
The whole bench prints the peak sourced current and the sourced charge at release and after a second reset.

The trim that calibration finds is 7 of 63 at the slow corner (IBIAS 20 % low), 31 at typical and 55 at fast
(IBIAS 20 % high), nominal parts of the dc bench.

Limits of the figures
---------------------

The kit's hv NMOS models have GIDL switched off (swgidl = 0), so the leakage figures do not contain GIDL of the
NMOS switches. Noise is not characterised.

With VDDD absent and VDDA up, every level shifter holds its output low, the pin stays isolated and the IP draws
30 to 46 uA from VDDA (vddd_off bench). A shifter whose input was high when VDDD is lost keeps its state, so the
pin is only guaranteed isolated without VDDD at power-up, not when VDDD fails in operation.

Results
-------

The measured figures, each with the run that made it and whether it comes from the model, the schematic or an
extracted layout, are tabled in the README. The plot below is the whole bench at the typical corner.

.. image:: whole_typical.png
