# pilot-carry

pilot-carry is a cell library for IHP SG13G2. It brings the feedback-inverter
BiCMOS dynamic gates of H.P. Chen and Y.P. Wu, "Low voltage BiCMOS dynamic logic
gates" (Electronics Letters, 1994), to 1.2 V with the kit's sg13_lv devices and
npn13G2, in a row template taller than the kit's. N-cells precharge high and
evaluate through nMOS devices, P-cells predischarge low and evaluate through pMOS
devices, and the two alternate in a carry chain on two-phase non-overlapping
clocks. Layout is generated in Python with gdstk, and the cells are characterised
with the project's own ngspice runs.

Release 1 is being built. The cells drawn so far are the dynamic cells pc_ninv_1,
pc_pinv_1, pc_ncarry_1 and pc_pcarry_1, the static cells pc_inv_1, pc_a21oi_1 and
pc_o21ai_1, and the fill cells pc_fill_1, pc_fill_2 and pc_fill_4. Everything of the plan that is
not built or not met yet stands in [signoff/pending](signoff/pending).

## Requirements

These come with the machine and are not installed by the project:

- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- OpenROAD, KLayout, Magic, Netgen, ngspice and Icarus Verilog on `PATH`.
- `signoff`, the sign-off command of this machine. The project needs it and does
  not carry it. Only a run whose last line is `SIGNOFF PASS` is signed off;
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- The system Python, `/usr/bin/python3`, at version 3.12 or newer, with its
  `venv` module (Debian's `python3-venv`). The pinned packages in
  `requirements.txt` need 3.12; another interpreter can be named with
  `make SYSTEM_PYTHON=...`.

The Python packages are installed by make, into `.venv`, on the first run of any
target that needs them.

## Use

Build the library and its test block, and sign them off:

    make signoff

Run the tests:

    make test

`make cells` writes the layouts to `build/gds`, and `make rings` measures the guard
ring of every npn13G2 and every precharged diffusion in them. `make lef` writes the
abstract to `build/lef`, `make lib` the Liberty files of both corners to `build/lib` (559 s on 8
cores with every cell of the library, at commit af93adf), `make lib-diff` compares every figure of
the rebuilt Liberty files with the committed ones, `make verilog` the Verilog models to `build/verilog`, and
`make views` copies the rebuilt LEF, Liberty and Verilog over the committed ones.
`make liberty-check` simulates once more, in a deck of its own for each of pc_ninv_1,
pc_ncarry_1 and pc_pcarry_1 and for the internal energy of an arc of pc_a21oi_1, the Liberty
figures that sign-off does not simulate, and fails on any that lies beyond its tolerance; `make
signoff` runs it. `make constraint-levels` simulates the extracted dynamic cells at the setups and
pulse widths of both committed Liberty files, each at its own corner and at `max_capacitance`, and
fails where an output stands outside the swing rows when the next phase starts; `make signoff` runs
it.
`make block` places and routes the block `block/inv4.v` with OpenROAD and streams
it out to `build/block/inv4.gds`. `make extract` writes the extracted netlists of
the dynamic and static cells to `build/extracted`, and `make size` runs the sizing testbench
of the inverters at the typical corner, on the schematics and on the extracted
netlists. `make coupling` measures how much the clock nets couple onto every
precharged node and npn13G2 base of the extracted cells. `make study` runs the full-swing study of the paper's circuits and the
library's cells (about half an hour on 8 cores) and writes its tables to
`doc/study_tables.rst`. `make loads`, `make rails` and `make hold-step` run the
study's other testbenches on the extracted cells. `make targets` prints every figure of
the plan's sizing targets for the extracted dynamic cells at tt, beside sg13g2_nand2_1,
sg13g2_nor2_1, sg13g2_a21oi_1 and sg13g2_o21ai_1, and compares the energy of the inverters with a hand
calculation; `make signoff` runs it.
`make static` runs the static cells beside the kit cells of the same function, both
extracted, at tt, and prints their edges, the energy of a cycle and each pin's
capacitance.
`make ripple` runs pc_ncarry_1 into pc_pcarry_1 through every combination of their
inputs at both corners and three temperatures and fails on a wrong carry; `make signoff`
runs it.
`make sweep` draws, extracts and simulates the sizing candidates of both inverters and
writes their table to `doc/sweep_table.rst`.
`.ci/run` is what CI runs, and it calls `make test` and `make signoff`.

## Layout of the repository

| Folder | Content |
| --- | --- |
| `pilot/layout` | kit layers and rules, row template, device primitives, strips, in-cell router, cell generators, LEF writer, pictures |
| `pilot/timing` | characteriser, Liberty reader and check, Verilog writer |
| `pilot/measure` | guard ring, coupling and energy measurements, sizing targets |
| `pilot/study` | the full-swing study and the sizing sweep |
| `pilot/block` | block stream-out and run report |
| `pilot` | file replacement and the commit of a run, shared by every stage |
| `cells` | schematics, one SPICE file a cell |
| `lef`, `lib`, `verilog` | committed views: LEF, Liberty at tt and ss, Verilog models |
| `block` | the test block: structural Verilog and the OpenROAD script |
| `benches` | ngspice testbenches; `benches/study` holds the paper's circuits and their variants |
| `signoff` | sign-off configuration, the locked specification and the pending list |
| `tests` | pytest tests, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| `doc` | reference manual in reStructuredText |
