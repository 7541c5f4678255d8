* cml_fill_1: rails only, 1 site
.subckt cml_fill_1 VB VCC VEE
.ends cml_fill_1
