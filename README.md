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

Every figure below names the run that made it and whether it comes from the model, the schematic or an extracted
layout. Nothing has been extracted yet: the coarse array is not drawn.

| row | limit | figure | run | source |
|---|---|---|---|---|
| function_typical: full-scale error after the circuit's own calibration | 1.5 % | -0.35 % (TRIM 28) | whole, typical, signoff run | schematic with logic in d_cosim |
| function: the same at every corner | 1.5 % | -0.35 / +0.17 / -0.27 % at typical / slow / fast (TRIM 28 / 2 / 53) | whole, three corners, signoff run | schematic with logic in d_cosim |
| cal_cycles: RST_N rising to DONE | 100 cycles | 78 at every corner | whole, three corners | schematic with logic |
| supply_current: VDDA, VDDD and IBIAS after calibration | 80 uA | 42.2 uA (slow 34.6, fast 49.9) | whole, typical | schematic |
| settling (stretch): 0 to 1023 into 20 kOhm and 5 pF | 20 us | 3.7 / 4.4 / 3.4 us | whole, three corners | schematic |
| oa1_phase_margin | 45 deg | 62.6 / 66.5 / 58.7 deg | stab_oa1, typical / slow / fast | schematic, block bench |
| oa2_phase_margin | 45 deg | 65.9 / 69.1 / 62.8 deg | stab_oa2, typical / slow / fast | schematic, block bench |
| oa3_phase_margin | 45 deg | 88.3 / 85.1 / 61.6 deg | stab_oa3, typical / slow / fast | schematic, block bench |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic (Icarus) | RTL around the model |
| flow_violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 797.7 ns, 0.118 ns | flow (ORFS, slow and fast, 5 % derate) | routed netlist |
| dnl_coarse, inl_coarse, fs_error, fs_vs_vout, zero_leakage | see the specification | no figure yet | dnl, cal, fsvout, leak | listed in signoff/pending |
| model_agreement, inl_model (stretch) | 0.5 LSB, 1 LSB | no figure yet | model bench not registered | listed in signoff/pending |

Block figures from the cells' own benches (blk_ls, blk_outsw and comp, hand-run at the three corners while the
blocks were designed, not part of `signoff run`): the comparator decides a 0.05 % residual in 2.5 to 3.8 us after
a 25 % step with 2 pF on IREF, its trip lies within 0.007 % of IREF / (1 + d), and the mirror ratio sigma is 0.05 to
0.057 % from the device areas. S_REL measures 237 to 580 Ohm over 0.9 to 2.6 V. The shifter switches in 1.3 to 6.8
ns into 0.5 pF, also at VDDD 1.08 V against VDDA 3.6 V, and powers up with its output below 3.1 mV with VDDD absent.

The whole-bench figures come from the three whole runs of the first full `signoff run` (23 minutes each on
8 shared cores). That run's post script stopped on a missing run-time line, so the figures were computed by
`meas/whole.tcl` from the same runs' data after that line was fixed. The walk's worst error against the endpoint
line was 0.05 LSB, and the sourced charge at release and after a second reset was 0.014 to 0.016 pC and 0.011 to
0.058 pC. The pin shows narrow switching spikes at release (about 460 uA peak at typical) and at code changes (up
to about 100 uA), which no row judges yet.

The rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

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
