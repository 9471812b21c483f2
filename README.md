# igltrimdac

igltrimdac is a 10-bit, inherently monotonic current-sinking DAC with start-up full-scale calibration, a hard IP
block for a power-management chip on IHP SG13G2. It sinks code x 50 nA (51.2 uA full scale) from its output pin
into a regulator's feedback node. The analog part uses sg13_hv devices on VDDA (3.0 to 3.6 V) and the control logic
sg13g2_stdcell on VDDD (1.08 to 1.32 V), for 0 to 85 C.

The DAC divides current in two segments. A code c = 32 C + F sends coarse units 0 to C-1 to the output through the
cascode MC1, feeds unit C into a 32-way linear fine divider of which F shares go to the output, and switches the
units above C off. The fine divider is the active cascode of unit C, and the coarse cascode amplifier OA1 takes its
reference from the fine node, so a coarse step can only add current. At power-up a SAR in igl_ctrl trims the
reference transistor's width until the full scale matches a 51.2 uA reference through a summing mirror and
comparator, then releases the pin.

```
 IBIAS --> igl_bias --VG/VREF--> igl_coarse_array (32 cells, reference, 6-bit trim)
                                   | NC                  | NF
                          MC1 <- OA1 (NC = NF)     igl_fine (32 units, VGF <- OA2, NF = VREF)
                                   |                     |         |
                                   +------- NOUT --------+       NDUM <- OA3 (follows NOUT)
                                             |
                       igl_outsw (S_REL to IOUT, S_HOLD to NDUM)   igl_comp (S_CAL, mirror 1:1.0065,
                                                                            IREF cascode, comparator) --> CMP
 igl_ctrl (SAR, sequencing, decoders) --sg13g2_buf_1--> 54 x igl_ls --> all VDDA-level controls
```

## Results

Every figure names the run that made it and whether it comes from the schematic or the extracted array
(every bench that holds the coarse array simulates the extracted one). "CI"
is `signoff run` in `.ci/run` on a clean clone of these sources, run before this table and the pending list were
written: dc runs 20 mismatch samples at each of the three
corners (slow: ss, 3.0 V, 0 C, IBIAS 0.8; typical; fast: ff, 3.6 V, 85 C, IBIAS 1.2), and the coarse array is the
extracted one (our capacitance extraction of the drawn array, `layout/extract.tcl`) wherever the row says so.

| row | limit | figure | run | source |
|---|---|---|---|---|
| function_typical: full-scale error after the circuit's own calibration | 1.5 % | -0.005 % (TRIM 31) | whole, typical, CI | schematic blocks, extracted array, logic in d_cosim |
| function: the same at every corner | 1.5 % | -0.005 / -0.57 / +0.03 % at typical / slow / fast (TRIM 31 / 8 / 55) | whole, three corners, CI | schematic blocks, extracted array, logic in d_cosim |
| cal_cycles: RST_N rising to DONE | 100 cycles | 84 at every corner | whole, three corners, CI | schematic blocks, extracted array, logic in d_cosim |
| supply_current: VDDA, VDDD and IBIAS after calibration | 80 uA | 42.6 uA | whole, typical, CI | schematic blocks, extracted array |
| settling (stretch): 0 to 1023 into 20 kOhm and 5 pF | 20 us | 5.5 / 6.6 / 4.8 us | whole, three corners, CI | schematic blocks, extracted array |
| dnl_coarse: DNL at the 31 coarse transitions, pin at 0.9 and 2.6 V | 0.5 LSB | 0.141 LSB worst (0.116 typical, 0.089 fast) | dc, 3 corners x 20 samples, CI | extracted array |
| inl_coarse | 2 LSB | 1.29 LSB worst (1.27 typical, 1.22 fast) | dc, 3 corners x 20 samples, CI | extracted array |
| fs_error: full-scale error after the trim search | 1.5 % | 0.64 % worst (0.51 typical and fast) | dc, 3 corners x 20 samples, CI | extracted array |
| fs_error_untrimmed (printed) | none | -22.6 to -21.0 % at slow (TRIM 5 to 7), -2.9 to -1.1 % at typical (TRIM 29 to 31), +17.2 to +19.2 % at fast (TRIM 53 to 55) | dc, 3 corners x 20 samples, CI | extracted array |
| fs_vs_vout: full-scale change from 0.9 to 2.6 V | 1 LSB | 0.138 LSB at 0 C, 0.067 LSB at 85 C | fsvout, slow, CI | extracted array |
| zero_leakage: pin current at code 0 | 12 nA | 2.16 nA | leak, fast, CI | extracted array |
| vdda_without_vddd (the project's own row) | 80 uA | 30.5 / 38.0 / 45.5 uA at slow / typical / fast | vddd_off, CI | schematic blocks, extracted array |
| trim_step_max, trim_step_min (the array's own rows) | 1.3, 0.7 steps | 1.007 to 1.098, 0.936 to 0.996 | trim_array, slow and fast x 20 samples, CI | extracted array |
| oa1, oa2, oa3 phase margin | 45 deg | 58.7, 62.8 and 61.6 deg worst, at fast | stab_oa1 to stab_oa3, CI | schematic, block bench |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic (Icarus), CI | RTL around the model |
| flow_violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 797.7 ns, 0.113 ns | flow (ORFS, slow and fast, 5 % derate), CI | routed netlist |
| array DRC and LVS | clean, matched | clean, matched | signoff run of the array, CI | drawn array |
| model_agreement, inl_model (stretch) | 0.5 LSB, 1 LSB | no figure yet | model bench not registered | listed in signoff/pending |

The block benches (blk_ls, blk_outsw and comp) are not part of `signoff run`, because no row uses them, and run at
the crossings of the operating ranges (`make crossings`, recorded in doc/design_notes.rst): the comparator decides
a 0.05 % residual within 4.34 us after a 25 % step with 2 pF on IREF, with its trip within 0.007 % of
IREF / (1 + d), S_REL measures at most 665 ohm over 0.9 to 2.6 V, and the shifter switches within 8.6 ns and
powers up with its output below 3.2 mV without VDDD.

Runs outside CI, each a make target: `make dc-straps` adds the layout's strap resistances (DNL moves by at most
0.005 LSB), `make whole-pin-held` holds the pin near 0.9 V through 1 kOhm (0.27 pC at most sourced at release),
`make whole-late-vddd` brings VDDA up 50 us before VDDD, and `make dc-second-draw` runs dc over a second draw of
20 mismatch samples at each corner (worst DNL 0.191 LSB, INL 1.180 LSB and full-scale error 0.761 % over the 47
runs that gave figures; one slow search died and twelve fast runs were stopped, see doc/design_notes.rst).

The rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`,
which CI prints. The last clean-clone CI run, on the slower of our machines and sharing it with eight other runs
for its first 40 minutes, passed in 7896 s with bench runs of 891 CPU-minutes (dc 707, whole 154, trim_array
106), far over the project's budget of 300 CPU-minutes, which is listed there too. Its figures equal the earlier
CI run's in this table.

## Sign-off

The project needs the `signoff` command (installed on the build machines). It judges the benches, logic and flow
against the locked limits in `signoff/igltrimdac.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Set-up and use

The tools are the ones on the `chip` machine: xschem, ngspice with d_cosim and Icarus, yosys, OpenROAD-flow-scripts,
tclsh with tcllib and the IHP SG13G2 PDK in `$PDK_ROOT`. On a fresh machine:

```
make whole     # netlists and logic, then the whole circuit at typical: calibration and full scale
make check     # netlists, logic, tcltest cases, then signoff run on signoff/igltrimdac.toml
```

`make check` is the test command that CI runs.

## Layout of the sources

| folder | contents |
|---|---|
| sch | xschem leaf cells |
| spice | hand-written levels above them: igl_coarse_array, igl_core, igl_dac, igl_analog |
| rtl | igl_ctrl and the d_cosim build |
| model | real-number model |
| benches | ngspice decks |
| meas | Tcl measurement scripts (tcltest cases in tests) |
| flow | OpenROAD-flow-scripts set-up for igl_ctrl |
| doc | datasheet, design notes, design review |
