caps_ratio: Cin and Cfb of the capacitor array onto each summing node, and the gain they set

* One array for each driven plate, the summing nodes held at 0 V by sources. The gain of an
* ideal loop is the input's differential charge over the feedback plate's, per side.
vpp_p p_sump 0 0
vpp_n p_sumn 0 0
vp_drive p_drive 0 0 ac 1
xp p_drive 0 p_sump p_sumn 0 0 halec_caps

vnn_p n_sump 0 0
vnn_n n_sumn 0 0
vn_drive n_drive 0 0 ac 1
xn 0 n_drive n_sump n_sumn 0 0 halec_caps

vfp_p fp_sump 0 0
vfp_n fp_sumn 0 0
vfp_drive fp_drive 0 0 ac 1
xfp 0 0 fp_sump fp_sumn fp_drive 0 halec_caps

vfn_p fn_sump 0 0
vfn_n fn_sumn 0 0
vfn_drive fn_drive 0 0 ac 1
xfn 0 0 fn_sump fn_sumn 0 fn_drive halec_caps

.control
set num_threads=1
save i(vpp_p) i(vpp_n) i(vnn_p) i(vnn_n) i(vfp_p) i(vfp_n) i(vfn_p) i(vfn_n)
ac lin 1 1k 1k
let w = 2 * pi * 1k
let cin_pp = abs(i(vpp_p)) / w
let cin_pn = abs(i(vpp_n)) / w
let cin_nn = abs(i(vnn_n)) / w
let cin_np = abs(i(vnn_p)) / w
let cfb_pp = abs(i(vfp_p)) / w
let cfb_pn = abs(i(vfp_n)) / w
let cfb_nn = abs(i(vfn_n)) / w
let cfb_np = abs(i(vfn_p)) / w
let ratio_p = (cin_pp - cin_np) / (cfb_pp - cfb_np)
let ratio_n = (cin_nn - cin_pn) / (cfb_nn - cfb_pn)
let error_p = 100 * abs(ratio_p / 40 - 1)
let error_n = 100 * abs(ratio_n / 40 - 1)
let ratio_error_pct = error_p
if error_n > error_p
  let ratio_error_pct = error_n
end
let cin_p_pf = cin_pp * 1e12
let cfb_p_ff = cfb_pp * 1e15
let cfb_cross_ff = cfb_np * 1e15
print ratio_p ratio_n ratio_error_pct cin_p_pf cfb_p_ff cfb_cross_ff
.endc
.end
