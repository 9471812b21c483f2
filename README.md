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

RESULTS_TABLE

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
