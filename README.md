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

The plan, the design review and the references are kept outside this repository. The template is described in doc/template.rst, the review table in doc/design_review.rst and the CI times in doc/ci_budget.rst.
