# CML cells on the slice template
from . import cml_bias_1, cml_buf_1, cml_mux2_1

MODULES = {module.RECORD.name: module for module in (cml_bias_1, cml_buf_1, cml_mux2_1)}
CELLS = {name: module.draw for name, module in MODULES.items()}
