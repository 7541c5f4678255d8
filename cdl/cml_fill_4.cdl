* cml_fill_4: rails only, 4 sites
.subckt cml_fill_4 VB VCC VEE
.ends cml_fill_4
