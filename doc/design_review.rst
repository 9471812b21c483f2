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
     - dnl, cal, fsvout and leak print ``trim``. The paired run (dnl at slow, 0.9 V, seed 0, at TRIM 32 and at the
       searched TRIM) is pending.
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
     - Trim-step bench (TRIM 0 to 63 at slow and fast over 20 seeds) pending. The trim width unit is 0.476 um at
       L = 14 um, so its sigma is about 1.6 % against the plan's 1 %.
   * - S4
     - INL budget compared a mid-scale sigma with a worst-of-31-boundaries, worst-of-20-seeds limit.
     - serious
     - Unit sigma at most 0.5 % (unit 6u/14u, 84 um2, about 0.46 %).
     - cal at three corners over 20 seeds (inl_coarse) and the model bench over 20 seeds; the model bench is pending.
   * - S5
     - A capacitance-only extraction adds nothing to DC rows, while strap resistance can move a coarse step by
       0.1 to 0.3 LSB.
     - serious
     - Wide symmetric straps and a bench that adds the layout script's strap resistances.
     - Pending with the drawn array.
   * - S6
     - One HOLD line switched S_CAL, S_HOLD, S_REL and OA3 together, so the summing diode could join the pin.
     - serious
     - Separate registered CAL_EN, REL, HOLD and OA3_EN, each with its own shifter, released one edge a step at
       code 0. S_CAL became an NMOS (see the block findings).
     - whole prints the peak sourced pin current and the sourced charge at release and after a second reset:
       0.012 to 0.016 pC and 0.011 to 0.058 pC over the three corners, with spikes up to 242 uA peak. The run with
       the pin held near 0.9 V through 1 kOhm is pending.
   * - S7
     - With VDDA up and VDDD absent the shifters settled at random, so REL could close.
     - serious
     - Every igl_ls powers up low without VDDD (capacitive bias of its latch), REL is active high, and a trim ending
       at 0 or 63 sets CAL_SAT.
     - blk_ls power-up test (10 and 100 us VDDA ramps with VDDD at 0, three corners), whole prints the pin current
       before release (peaks of 0.44 to 0.87 uA, switching transients of the calibration), and the logic bench
       has stuck comparators. The whole run with VDDA 50 us before VDDD (vddd_delay=50u) is pending.
   * - S8
     - CI time of the DC and whole benches.
     - serious
     - Codes stepped inside one DC sweep, budgets of 15 s (dnl, cal), 60 s (model) and 15 minutes (whole).
     - CI prints each bench's longest run. The DC sweeps fall back to gmin stepping at most steps and miss their
       budget by far, which is listed.
   * - M1
     - 95 fixed width units could not reach the fast corner's trim.
     - minor
     - 96 fixed units in quarters of 24, nominal 126 at TRIM 30.
     - cal at fast and slow over 20 seeds prints TRIM.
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
     - Block run of the VREF generator at five corners; dnl printing a unit's margin is pending.
   * - M5
     - The mirror written as (1+d):1 moved the trip the wrong way.
     - minor
     - The output device is 1 + d times the diode, and the SAR keeps a bit while CMP is high.
     - comp bench prints the trip error against IREF/(1+d); cal over 20 seeds.
   * - M6
     - A forced pin with the load connected reads the load current.
     - minor
     - Forced-pin benches read a 0 V probe in series with IOUT and have no load.
     - dnl, fsvout, leak.
   * - M7
     - At 511 to 512 no cell may be selected for a moment, which is a full-scale glitch.
     - minor
     - New ROW and COL lines rise one edge before the old ones fall.
     - Logic bench checks that ROW and COL never select nothing; whole walks 511 to 512 and 31 to 32 (0.05 LSB
       worst error against the endpoint line at every corner).
   * - M8
     - TRIM 32 was not the nominal reference width.
     - minor
     - Nominal at TRIM 30 with 96 fixed units; the untrimmed figure is stated at TRIM 32.
     - cal prints fs_err_untrimmed_pct at TRIM 32.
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
   * - R1
     - From code 255 to 256 (C from 7 to 8) row-major numbering with a one-clock overlap selects cells 0, 7, 8
       and 15, so cell 0 feeds NF and the output falls from 12.75 uA to about 1.55 uA for a clock.
     - serious
     - Chain positions are numbered in snake order (odd rows run backwards), so a one-step change of C moves exactly
       one select line, and the overlap selects only the old and the new cell. The lower one, the old cell, feeds NF,
       so the output keeps the old code for that clock.
     - The logic bench checks the overlap on 31 to 32, 255 to 256, 511 to 512 and 0 to 1023; whole walks 31 to 32
       and 511 to 512 on transistors. Jumps across several rows can still select a lower cell for one clock.
   * - R2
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
     - Logic bench prints the nearest trim beside the found one; cal over 20 seeds.
   * - B6
     - At C = 0 NC is held only by leakage, so its operating point is undefined and the DC solution fails.
     - serious
     - A keeper of about 1.2 nA from igl_bias on NC.
     - igl_core at code 0 converges (1751 iterations), with 1.24 nA at the pin at typical.
   * - B7
     - DC benches with the 54 latching shifters do not converge from a cold start.
     - minor
     - DC benches drive igl_dac through VDDA-level lines. The shifters run in the whole bench and in blk_ls.
     - The DC benches still miss their run budget; the rows are listed.
