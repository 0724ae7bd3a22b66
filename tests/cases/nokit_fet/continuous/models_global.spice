* nokit: the oxide thickness that the overlap parameters scale with
.param
+ sw_tox_hv_nom = 11.60E-09
+ sw_func_tox_hv_ratio = {sw_tox_hv/sw_tox_hv_nom}
