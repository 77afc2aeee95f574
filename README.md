# sg13cml

sg13cml is a library of fully differential MOS current-mode logic (CML) cells for IHP SG13G2. Every cell steers a constant tail current between two rppd load resistors, so its supply current stays nearly flat while it switches. The devices are sg13_lv_nmos at 1.2 V, the tails are biased from one replica-biased cell per row, and every cell is a KLayout PCell drawn from Python.

## Commands

```
make          # build the library: layout, LEF, extracted netlists and Liberty
make check    # run the tests, then signoff run signoff/cml.toml
```

`make check` ends with the output of `signoff run signoff/cml.toml`. Only its last line `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which `make check` prints first.

## Required tools

| tool | used for |
|---|---|
| signoff | the sign-off of the library, installed on the machine (`signoff help`) |
| KLayout 0.30 and its Python module | layout from the PCells |
| Magic 8.3 | LEF abstracts, and the extraction that signoff runs |
| Netgen | LVS, run by signoff |
| ngspice 45 | characterisation and benches |
| OpenSTA, Yosys | read the Liberty in sign-off |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` |

The Python packages (PDKMaster, c4m-pdk-ihpsg13g2, c4m-flexcell, klayout, numpy, pytest) are installed by `make` into the virtual environment `.venv`. On a fresh machine `.ci/run` installs what is missing and calls `make check`.

## Cells

| cell | function | tail current (typical) |
|---|---|---|
| cml_bias_1 | replica-biased VBIAS generator for a row | none |
| cml_buf_1 | Y = A | 1x |

## Using the PCells in KLayout

The cells and the five primitives (differential_pair, stacked_pair, resistor_tail, load_pair, latch_pair) are PCells of the KLayout library SG13CML. Every parameter is a string, such as `"w" = "8u"` or `"segments" = "2"`. A value that does not parse or breaks a rule of the kit raises an error that names the parameter.

From Python, register the library and place a cell:

```
import pya
import sg13cml.pcells

sg13cml.pcells.register()
layout = pya.Layout()
cell = layout.create_cell("cml_buf_1", "SG13CML", {"load_l": "2.38u"})
```

Note that `create_cell` only prints a parameter error and leaves the cell empty, which is how KLayout treats PCell errors. `sg13cml.pcells.produce(layout, name, values)` raises instead.

To load the library into KLayout itself, point KLayout's Python at the virtual environment and run the macro of the package:

```
eval "$(.venv/bin/python -m sg13cml.pcells | head -1)"
klayout -rm src/sg13cml/sg13cml.lym
```

For the GUI you can instead link src/sg13cml/sg13cml.lym into `~/.klayout/pymacros/`.

## PDKMaster and klayout.db

The device layout comes from PDKMaster 0.12.1 on c4m-pdk-ihpsg13g2 0.1.3. Every MOS finger string (Activ, gates, source and drain contacts with their Metal1) is a PDKMaster circuit laid out with `transistors_layout`, every rppd segment is `layout_primitive` of the kit's Rppd, and both are exported with `pdkmaster.io.klayout.export2db`. The canvas in src/sg13cml/template.py follows the names of c4m-flexcell's StdCellCanvas but is a class of its own, because StdCellCanvas has no bias line and no upper band.

The steps below are drawn with klayout.db instead.

| step | why PDKMaster is not used |
|---|---|
| gate contacts, poly bridges and gate bars | PDKMaster's MOSFET layout draws no gate contact |
| Metal1 on the rppd heads | PDKMaster's 0.16 by 0.26 um pads fail the kit's rule M1.d, so they are enlarged to 0.26 by 0.36 um |
| PolyRes over each rppd body | PDKMaster's Rppd does not draw it, and its text label uses 396.9 Ohm/sq instead of the kit's value |
| pSD and EXTBlock over the strips | PDKMaster draws them 0.18 um around each strip, which leaves 0.04 um gaps between strips 0.40 um apart (pSD.b, EXTB.b), so one box is drawn a column; the PMOS pSD and the NWell are drawn directly as well |
| placement, routing, template strips, labels, pins and PCells | the PCells must produce klayout.db cells, and the circuit layouter of PDKMaster 0.12.1 is marked deprecated |

## Repository

| path | contents |
|---|---|
| src/sg13cml/ | the package: template, primitives, cells, PCell library, characteriser, Liberty and Verilog writers |
| cells/ | hand-written SPICE schematics and Verilog models |
| lef/, lib/ | committed LEF abstracts and Liberty, compared with the rebuilt ones by sign-off |
| benches/ | ngspice decks of the specification table |
| signoff/ | cml.toml, the locked cml.limits.toml, and pending |
| tests/ | pytest, with tests/cases/ for inputs written here and tests/faults/ for the planted faults |
| doc/ | template, design review and CI budget |

The plan, the design review and the references are kept outside this repository. The template is described in doc/template.rst, the review table in doc/design_review.rst and the CI times in doc/ci_budget.rst.
