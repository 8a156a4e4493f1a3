# Prediction case

ring_x1 and ring_kit_1 at typ_1p20V_27C, as one build made them, for `tests/test_predict.py` and the worked
prediction of `doc/study.rst`.

| file | from |
| --- | --- |
| `lib/mesoring_typ_1p20V_27C.lib` | `views/lib/mesoring_typ_1p20V_27C.lib` of the change that added the 3 ps and 8 ps slew points |
| `lib/mesoring_drives_typ_1p20V_27C.lib` | the header and `inv_x2` of the same build's drives Liberty |
| `lib/kit_twins_typ_1p20V_27C.lib` | the header, `sg13g2_inv_1` and `sg13g2_nand2_1` of the same build's twin Liberty |
| `lib/sg13g2_dfrbp_1_clock_typ_1p20V_27C.csv` | `mesoring clock-pin` in the same build |
| `wires/RING_wires.csv` | `make ring-wires` in a build of `make PDK=ihp-sg13g2 test` made before the slew points were added; the rings' layouts are the same |
| `run/spec/values.csv`, `run/spec/RING/typ_1p20V_27C/command.log` | the two rings' rows and bench output of `signoff run signoff/rings.toml` in that build |
| `run/report.json` | written for the test with the fields that `mesoring predict` reads, and those figures of the same run |

The Liberty files are cut from the generated ones, with every remaining line as written. They are not
regenerated, so the worked prediction stays fixed when the library is characterised again.
