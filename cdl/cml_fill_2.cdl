* cml_fill_2: rails only, 2 sites
.subckt cml_fill_2 VB VCC VEE
.ends cml_fill_2
