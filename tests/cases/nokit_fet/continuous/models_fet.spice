* nokit: the 5 V NMOS in two bins, with the overlap parameters in the kit's form
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w}

.model nhv_model.1 nmos
+ level = 54 lmin = 2E-6 lmax = 4E-6 wmin = 2E-5
+ capmod = 2 xpart = 0 dwc = 0
+ cgso = {2.754679E-10/sw_func_tox_hv_ratio} cgdo = {2.754679E-10/sw_func_tox_hv_ratio} cgbo = {0/sw_func_tox_hv_ratio}
+ ckappas = 0.6 cf = 0 clc = 1E-7
+ cgsl = {4.49025E-11/sw_func_tox_hv_ratio} cgdl = {4.49025E-11/sw_func_tox_hv_ratio}

.model nhv_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 2E-5
+ capmod = 2 xpart = 0 dwc = 0
+ cgso = {2.754679E-10/sw_func_tox_hv_ratio} cgdo = {2.754679E-10/sw_func_tox_hv_ratio} cgbo = {0/sw_func_tox_hv_ratio}
+ ckappas = 0.6 cf = 0 clc = 1E-7
+ cgsl = {4.49025E-11/sw_func_tox_hv_ratio} cgdl = {4.49025E-11/sw_func_tox_hv_ratio}
.ends sky130_fd_pr__nfet_g5v0d10v5
