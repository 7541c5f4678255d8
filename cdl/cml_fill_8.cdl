* cml_fill_8: rails only, 8 sites
.subckt cml_fill_8 VB VCC VEE
.ends cml_fill_8
