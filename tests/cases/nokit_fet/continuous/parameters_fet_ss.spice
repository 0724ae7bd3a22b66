* nokit: a slow corner with a thicker oxide
.param sw_tox_hv_corner = {1.16e-08+corner_factor*5.8e-10}
