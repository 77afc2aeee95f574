| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDD less the low output of cml_buf_1 under device mismatch, mean less three sigma | at least 0.33 | 0.38559 | V | typ_1p20V_25C, 3sigma of 3 samples | 0.38559 | 0.42166 | met |
| VDD less the high output of cml_buf_1 under device mismatch, mean plus three sigma | at most 0.03 | 0.0042847 | V | typ_1p20V_25C, 3sigma of 3 samples | 0.0016548 | 0.0042847 | met |
| smaller single-ended DC swing of cml_buf_1 under device mismatch, mean less three sigma | at least 0.3 | 0.38428 | V | typ_1p20V_25C, 3sigma of 3 samples | 0.38428 | 0.41808 | met |
| larger single-ended DC swing of cml_buf_1 under device mismatch, mean plus three sigma | at most 0.45 | 0.41118 | V | typ_1p20V_25C, 3sigma of 3 samples | 0.40177 | 0.41118 | met |
