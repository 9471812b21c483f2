Design review
=============

The plan was read before design work by reviewers who had no part in it, and a second reading found two more
cases. Findings made while the blocks were built are added at the end. Each row gives the failing case, its
severity, the fix, and the test or run that covers it, with its state. A run marked pending is listed in
signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Benches held TRIM at its reset code, so at slow a unit carried 1.27 uA instead of 1.6 uA and rows were judged
       at a current no calibrated part runs.
     - serious
     - Every DC bench runs the SAR's search on the comparator's transistors first and prints the TRIM it used. Only
       fs_error_untrimmed uses the reset code.
     - dc, fsvout and leak print ``trim``. The paired run, dc at slow with the searched TRIM and with
       ``--at trim_fixed=32``: nominal, DNL 0.041 and 0.047 LSB, full-scale error -0.52 % and -21.3 % (TRIM 7);
       mismatch sample 1 of seed 0, DNL 0.031 and 0.033 LSB, INL 0.38 and 0.40 LSB (extracted array, before
       the merged extraction).
   * - S2
     - The summing node slewed rail to rail between decisions, so a residual under about 1.1 % was not decided
       before the synchroniser sampled it.
     - serious
     - IREF cascode and NSUM clamps, 2 pF on IREF in the whole bench, and the function rows judge the whole bench's
       full-scale error after its own calibration.
     - comp bench (25 % step to 0.05 % either side, three corners: 2.5 to 3.8 us) and whole (2 pF on IREF):
       full-scale error after calibration -0.35, +0.17 and -0.27 % at typical, slow and fast.
   * - S3
     - The largest trim step was not budgeted and could reach 1.7 % full-scale error.
     - serious
     - Iref_int 16 uA, d = 0.65 %, every trim step within 0.7 to 1.3 nominal steps at 3 sigma.
     - trim_array (TRIM 0 to 63 on the extracted array, slow and fast, 20 samples each), the array's rows
       trim_step_max and trim_step_min in ``signoff run signoff/igl_coarse_array.toml``. See R4 for the figures.
   * - S4
     - INL budget compared a mid-scale sigma with a worst-of-31-boundaries, worst-of-20-seeds limit.
     - serious
     - Unit sigma at most 0.5 %: 12 fingers of 0.86u/24u, 248 um2, about 0.3 %.
     - dc at three corners over 20 seeds (inl_coarse). The model bench over 20 seeds is pending.
   * - S5
     - A capacitance-only extraction adds nothing to DC rows, while strap resistance can move a coarse step by
       0.1 to 0.3 LSB.
     - serious
     - Wide symmetric straps and a bench that adds the layout script's strap resistances.
     - The layout script reports each strap's resistance (up to 5.6 ohm from a port to a unit) and a bench netlist
       of the array adds them. ``make dc-straps`` (dc at typical, samples 1 and 2 of seed 0, schematic array with
       and without the straps, both pin voltages): DNL 0.070 and 0.070 LSB with the straps against 0.068 and
       0.065 LSB without, INL within 0.009 LSB of each other.
   * - S6
     - One HOLD line switched S_CAL, S_HOLD, S_REL and OA3 together, so the summing diode could join the pin.
     - serious
     - Separate registered CAL_EN, REL, HOLD and OA3_EN, each with its own shifter, released one edge a step at
       code 0. S_CAL became an NMOS (see the block findings).
     - whole prints the peak sourced pin current and the sourced charge at release and after a second reset: 0.012
       to 0.015 pC and 0.011 to 0.056 pC over the three corners, with spikes up to 242 uA. ``make whole-pin-held``
       (pin near 0.9 V through 1 kOhm, whole deck with the start-up steps, drawn array) at slow and fast: 378 and
       1416 uA peak, 0.096 and 0.266 pC at release, 0.040 and 0.085 pC at a second reset, far below the 1 to
       15 pC of the failing case. Both calibrations end within 0.37 % (TRIM 8 and 56).
   * - S7
     - With VDDA up and VDDD absent the shifters settled at random, so REL could close.
     - serious
     - Every igl_ls powers up low without VDDD (capacitive bias of its latch), REL is active high, and a trim ending
       at 0 or 63 sets CAL_SAT.
     - blk_ls power-up test (10 and 100 us VDDA ramps with VDDD at 0, three corners), vddd_off, and the logic
       bench's stuck comparators. ``make whole-late-vddd`` (VDDA 50 us before VDDD, typical): 38.0 uA from VDDA
       before VDDD rises, the pin's largest 1 us average before release 2.5 nA, calibration unchanged.
   * - S8
     - CI time of the DC and whole benches.
     - serious
     - The DC rows come from one dc bench, 60 runs instead of 180, each a pair of transients (R1). Budgets:
       240 s a dc run, 60 s the model, 15 minutes whole.
     - ``.ci/run`` prints each bench's longest and summed run time and the CPU time of ``make check``.
   * - M1
     - 95 fixed width units could not reach the fast corner's trim.
     - minor
     - 88 fixed fingers in quarters of 22, nominal 120 at TRIM 32 (R5).
     - dc at fast and slow over 20 seeds prints TRIM.
   * - M2
     - MC1, OA1 and the mirror see up to 64 uA at the SAR's first trials at fast.
     - minor
     - MC1 40u/1u, OA1 and the mirror sized for 64 uA.
     - stab_oa1 runs OA1 at 40 units (64 uA) at every corner.
   * - M3
     - A model without output conductance differs from the core by up to 0.6 LSB at the application load.
     - minor
     - The model carries g_out and is compared at a fixed pin voltage.
     - model bench, pending.
   * - M4
     - A VREF scaled from IBIAS fails the unit's Vdsat window at fast and hot.
     - minor
     - VREF from unit replicas on VG: a one-ninth-size diode and a follower at unit density give VREF of about
       2 Vov (0.43 to 0.50 V over the corners, at least 0.12 V above the unit's 99 % knee).
     - Block run of the VREF generator at five corners. A dc figure of a unit's Vds minus its Vdsat is not built,
       which is listed.
   * - M5
     - The mirror written as (1+d):1 moved the trip the wrong way.
     - minor
     - The output device is 1 + d times the diode, and the SAR keeps a bit while CMP is high.
     - comp bench prints the trip error against IREF/(1+d); dc over 20 seeds.
   * - M6
     - A forced pin with the load connected reads the load current.
     - minor
     - Forced-pin benches read a 0 V probe in series with IOUT and have no load.
     - dc, fsvout, leak.
   * - M7
     - At 511 to 512 no cell may be selected for a moment, which is a full-scale glitch.
     - minor
     - New ROW and COL lines rise one edge before the old ones fall.
     - Logic bench checks that ROW and COL never select nothing; whole walks 511 to 512 and 31 to 32 (0.05 LSB
       worst error against the endpoint line at every corner).
   * - M8
     - TRIM 32 was not the nominal reference width.
     - minor
     - Nominal at TRIM 32 with 88 fixed fingers, which is the reset code.
     - dc prints fs_err_untrimmed_pct at TRIM 32.
   * - M9
     - An instantaneous supply current would catch shifter spikes.
     - minor
     - Supply current averaged over the last 2 us of each code dwell.
     - whole prints i_supply_max_ua: 42.2 uA at typical.
   * - M10
     - At C = 0 OA1 rails and the 31 to 32 step arrives late.
     - minor
     - OA1's floor clamp, at about 0.19 V above INP.
     - blk_ota_fc prints the floor; whole walks 31 to 32.
   * - M11
     - The kit's hv NMOS models have GIDL off, so the leak bench cannot show it.
     - minor
     - Stated as a limit of the leakage figure in the datasheet.
     - None possible in this kit.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - From code 255 to 256 (C from 7 to 8) row-major numbering with a one-clock overlap selects cells 0, 7, 8
       and 15, so cell 0 feeds NF and the output falls from 12.75 uA to about 1.55 uA for a clock.
     - serious
     - Chain positions are numbered in snake order (odd rows run backwards), so a one-step change of C moves exactly
       one select line, and the overlap selects only the old and the new cell. The lower one, the old cell, feeds NF,
       so the output keeps the old code for that clock.
     - The logic bench checks the overlap on 31 to 32, 255 to 256, 511 to 512 and 0 to 1023; whole walks 31 to 32
       and 511 to 512 on transistors. A code change that moves both the row and the column, a jump into the next
       row included, can select a lower cell for one clock, so for that clock the current can fall below the lower
       of the two codes.
   * - P2
     - A clocked reset cannot isolate the pin at power-up without a clock, and an asynchronous one cannot undo
       the release in order.
     - serious
     - Every control register resets asynchronously, the ordered undo is dropped, and the rise of RST_N is
       synchronised with two flops.
     - The reset test in Icarus runs with CLK stopped and fails on any unknown output; whole prints the sourced
       charge after a second reset.

Findings while building the blocks
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - S_CAL as a PMOS cannot carry 64 uA with the summing diode at 1.0 V (slow), or drops 0.21 V with its well on
       its source.
     - serious
     - S_CAL is an NMOS gated by CAL_EN.
     - comp bench prints NCAL at 64 uA (1.06 V at slow).
   * - B2
     - One device per mirror side misses the 0.1 % ratio sigma.
     - minor
     - Two 60u/10u devices in series per side.
     - comp bench prints the ratio sigma from the device areas; a seeded run is pending.
   * - B3
     - The NSUM clamp cannot hold 0.2 V without a forward-biased junction.
     - minor
     - NMOS clamps, NSUM held between about 0.8 V below and one threshold above the diode voltage.
     - comp bench times decisions at 2.5 to 3.8 us.
   * - B4
     - Keeping the old FINE during the overlap drops a downward step by up to 31 LSB for a clock.
     - serious
     - FINE takes its new value on the overlap edge of a downward step.
     - Logic bench, 256 to 255.
   * - B5
     - The comparator rule with d = 0.65 % ends the search one step from the nearest trim for some references,
       leaving the full scale between about -0.65 % and +0.1 %.
     - minor
     - None: d centres the one-sided result on the largest step, as planned.
     - Logic bench prints the nearest trim beside the found one; dc over 20 seeds.
   * - B6
     - At C = 0 NC is held only by leakage, so its operating point is undefined and the DC solution fails.
     - serious
     - A keeper of about 1.2 nA from igl_bias on NC.
     - igl_core at code 0 converges (1751 iterations), with 1.24 nA at the pin at typical.
   * - B7
     - DC benches with the 54 latching shifters do not converge from a cold start.
     - minor
     - DC benches drive igl_dac through VDDA-level lines. The shifters run in the whole bench and in blk_ls.
     - dc, fsvout and leak converge (R1).

Review of the first landing
---------------------------

The first landed circuit was read as netlists and waveforms and measured with the project's decks at the corners
named. Each row gives the failing case as measured, the fix, and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Every DC sweep step that changes a coarse cell or turns a trim segment off failed Newton and restarted from
       zero, so the DC benches gave no figure (one operating point took 52 s, a dnl run 976 s).
     - serious
     - dc, fsvout and leak are two transients each from a tabled operating point: the trim search with the SAR's
       decisions taken from the comparator, then the measured codes or pin voltages with every control change cut
       into breakpoint segments and each point read at the end of a 40 us dwell (see the design notes). One dc
       run replaces dnl and cal.
     - dc at three corners over 20 seeds, fsvout at slow (0 and 85 C), leak at fast, all in ``signoff run``,
       each printing its TRIM. The points checked against converged DC operating points agree within 2.2 pA;
       code 31 at 2.6 V, which was not among them, moved by 0.67 nA when it settled 3.15 us longer (design
       notes, crossings).
   * - R2
     - whole took 782 s alone and 23 minutes a corner under CI's load, and the capped DC benches burnt CPU on
       rows that could not pass.
     - serious
     - The DC benches finish (R1). The array is simulated from our own extraction with merged fingers (755
       devices, where Magic's flat netlist has 1,947), which took a dc run from 694 s to 283 s. Faster whole
       decks were tried and each died at one corner (see the design notes).
     - ``.ci/run`` prints each bench's longest run, the sum of all runs and the CPU time of ``make check``. In
       the last CI run whole took at most 963 s a corner, dc 241 to 352 s of ngspice time a run, and CI 3477 s
       with 386 bench CPU-minutes; all three budgets are missed and listed (design notes, time of CI).
   * - R3
     - A shifter with VDDA up and VDDD absent left Y floating near 0.97 V, so its OUTB inverter drew 58.8 uA and
       the 54 shifters 3.2 mA.
     - serious
     - A 0.3u/1u NMOS keeper holds Y low while X is high. Each node is defined without VDDD and the output stays
       low.
     - blk_ls prints a shifter's VDDA current without VDDD (1.8 pA, 0.04 pA and 0.27 nA at typical, slow and fast).
       vddd_off prints the IP's VDDA current without VDDD against the project's row vdda_without_vddd (at most
       80 uA): 38.0, 30.5 and 45.5 uA. S7 repeats it in the whole bench.
   * - R4
     - Trim segments of narrow fingers did not scale with width: the 31 to 32 step was 2.1 % of full scale against
       0.63 % for an ordinary step.
     - serious
     - Every matched device (unit, reference and trim) is built from one 0.86u/24u finger. A trim width unit is
       four such fingers, two in parallel over two in parallel, because a single finger's sigma of about 1.3 %
       put the 31 to 32 step outside 0.7 to 1.3 steps (0.690 to 1.390 over 40 samples).
     - trim_array on the extracted array, slow and fast, 20 samples each (the array's rows trim_step_max at most
       1.3 and trim_step_min at least 0.7): 1.007 to 1.099 and 0.937 to 0.996 in CI.
   * - R5
     - The trim codes that calibration needs spanned 56 of 64, and one slow seed in 20 saturated at 0.
     - serious
     - 88 fixed fingers, so the nominal reference (120 fingers) falls at TRIM 32, and a bias chain with a sigma
       of about 0.4 % on Iref_int.
     - dc prints TRIM at three corners over 20 seeds. Nominal: 7 at slow, 31 at typical, 55 at fast. The
       crossings add IBIAS at 0.8 on the fast process and 1.2 on the slow one.
   * - R6
     - The unit's sigma of 0.50 to 0.56 % left the INL row little margin (1.75 LSB at the 95th percentile).
     - serious
     - The unit has 248 um2 (12 fingers), for a sigma of about 0.3 %.
     - dc over 20 seeds at three corners (inl_coarse).
   * - R7
     - At release the pin sank unit 0's whole current (1.6 uA, 32 LSB) for a clock, between REL rising and HOLD
       falling.
     - serious
     - HOLD falls with OA3_EN one clock before REL rises, and the logic waits three clocks after REL before the
       user's code and DONE.
     - whole prints i_pin_release_na, the pin current from 0.5 us after REL to DONE: -0.75, -0.64 and -0.33 nA at
       typical, slow and fast (363 nA before). The logic bench fails if REL is high while HOLD is high.

Review of the changed plan
--------------------------

The changes above (release order, reference and trim from one finger, larger units, bias chain, shifter keeper
and the two new benches) were read by a reviewer who had only the specification and the changed plan. The
reviewer worked cases with small decks of bare kit devices.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Between CAL_EN falling and REL rising, NOUT and NDUM carry unit 0's current with no DC path, droop toward
       VSS, and OA3 starts with its input below its range. With 0.6 uA to spare it needs 2 to 4 us to lift NDUM,
       so the first user code could be starved of its fine units.
     - serious
     - The order is kept, so the pin only ever sinks at release. The logic waits three clocks after REL before
       it applies the user's code.
     - stab_oa3's start-up case (input at 0 V, then 0.9 or 2.6 V, 1.6 uA and 0.5 pF on NDUM): 1.5, 2.4 and 1.1 us
       at typical, slow and fast. whole walks its codes after release at every corner.
   * - C2
     - The release takes 7 edges, not 6, so the plan's cycle count was one short.
     - minor
     - Counted from the logic bench: DONE comes 85 cycles after RST_N rises (12 settle cycles, six bits of 10
       and the release), 84 in the whole bench.
     - whole prints cal_cycles at every corner (row cal_cycles, at most 100).
   * - C3
     - An ordered undo at a second reset needs clock edges, so REL could stay high with the clock stopped.
     - serious
     - Already so in the logic: every control register resets asynchronously to the idle state.
     - The Icarus reset test runs with CLK stopped; the logic bench resets after release and during the search.
   * - C4
     - A 1.1u/28u trim finger and a 9u/21u unit track differently over temperature: the full scale of a part
       calibrated cold moves by 1.0 to 1.5 % when hot, and no row sees it.
     - serious
     - Every matched device is built from one 0.86u/24u finger.
     - Hand run of the bias cell's reference and the array's devices at a fixed TRIM and 16 uA, 0 and 85 C:
       +0.06 to +0.09 % (it was -0.8 to -1.3 %). A bench of its own is not built, which is listed.
   * - C5
     - With 93 fixed units the top of the trim range left 1 to 3 % at IBIAS 1.2, so a large untrimmed error
       could saturate the trim at 63.
     - minor
     - 88 fixed fingers: nominal needs are 7 to 8 at slow and 55 to 57 at fast, with at least 6 codes each side.
     - dc prints TRIM over 20 seeds at three corners; the crossings add the IBIAS extremes.
   * - C6
     - A step measured on the current, not on the reference width, reads 0.6 to 1.7 with perfect fingers, and
       the trim bench holds NC and NF with ideal sources.
     - minor
     - trim_array measures steps of 1/I, the reference width, against its mean. NC and NF are held at a fixed
       voltage because OA1 and OA2 hold them so in the circuit; the bench states it.
     - trim_array on the extracted array (rows trim_step_max and trim_step_min).
   * - C7
     - VG carries about 27 pF and settles in 2.2 us at 85 C with IBIAS at 0.8, which left the comparator 2.8 us.
     - minor
     - Ten cycles a trim bit.
     - Hand transients of the bias cell and array: 1.9 to 2.7 us. whole calibrates at every corner (function
       rows).
   * - C8
     - A weak keeper in the shifter can lose the power-up race (0.3u/10u in the reviewer's generic cell), and a
       strong one can stop it switching at sf, 0 C, VDDD 1.08 V against VDDA 3.6 V.
     - serious
     - The keeper is 0.3u/1u, which adds 0.03 to 0.08 ns to the delays at typical. vddd_off runs as a transient.
     - blk_ls powers up after 10 us and 100 us VDDA ramps at every corner; the crossings run blk_ls at sf, 0 C,
       VDDD 1.08 V and VDDA 3.6 V.
   * - C9
     - A PMOS S_CAL cannot pass 51.2 uA with the summing diode at 1.02 V (ss, 85 C, VDDA 3.0 V, IBIAS 1.2).
     - serious
     - Already an NMOS (B1).
     - comp at three corners; the crossings add ss, 85 C, VDDA 3.0 V, IBIAS 1.2 to dc.
   * - C10
     - The plan's run caps added up to 308 of 360 CPU-minutes before the trim bench, the stability benches and the
       flow, and dc's 60 runs at 124 to 537 s each would take 16 to 67 minutes on 8 cores.
     - serious
     - dc as transients (R1) on our own merged extraction (R2).
     - ``.ci/run`` prints the CPU time of ``make check`` and each bench's summed run time.
   * - C11
     - Saving every node would take over 6 GB a whole run.
     - minor
     - The whole bench saves only the vectors it reads.
     - whole at three corners in ``signoff run``.

Review of the corners and the drawn array
-----------------------------------------

The landed project was run again on the slower of our machines, where a Newton iteration of igl_dac takes about
twice as long.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R8
     - Under load one slow trim_array run passed its 5-minute cap and failed CI (12,622 to 25,969 iterations
       a slow run, gmin stepping on the way). A clean-clone CI on the slower machine kind took 6648 s of the 120
       minutes and 860 CPU-minutes, so the model bench's runs would take it past the limit.
     - serious
     - trim_array opens a segment's clamp before its switch rises and lets the switch fall in 0.1 V steps, so
       the sweep converges from point to point (5,400 to 5,800 iterations at slow and fast). The DC benches
       make fine jumps in one breakpoint and grade their pin ramps to the time steps (15 to 17 % fewer
       iterations). Every cap is at least three times the longest run on the slower machine.
     - ``.ci/run`` prints each bench's longest run beside its cap and the bench CPU. ``make dc-second-draw``
       runs dc over a second draw of 20 samples at each corner (design notes, second draw). The bench CPU stays
       over its 300 minutes on the slower machine and is listed.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The datasheet claimed isolation without VDDA, omitted IBIAS hold and the IREF pin's voltage, and
       limited overlap dips to jumps across rows.
     - minor
     - Each condition stated; IREF voltage row added.
     - comp at three corners (v_iref).
