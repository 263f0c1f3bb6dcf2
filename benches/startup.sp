startup: beta-multiplier bias from the enable edge, after a short power-down and on a supply ramp

* enable edge at 10 us, 1 us power-down at 100 us
* ib_ncas is loaded like the stage-1 cascode gate diode, because vcm_in follows it
vdda vdda 0 {vdd}
vena ena_src 0 pwl(0 0 10u 0 10.005u {vdd} 100u {vdd} 100.005u 0 101u 0 101.005u {vdd})
rena ena_src ena 1k
* rst_sum high, as the sequencer holds it while the bias starts
xa vdda 0 ena enba vdda vcmia vcmoa ta pa sa na s2a ca halec_bias
vama vdda ta_load 0
xlta ta ta ta_load vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpa pa pa vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsa sa sa 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlna1 na na na_mid1 0 sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xlna2 na_mid1 na na_mid2 0 sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xlna3 na_mid2 na na_mid3 0 sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xlna4 na_mid3 na 0 0 sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xl2a s2a s2a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlca ca ca 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvia vcmia 0 16.4p
cvoa vcmoa 0 50f
cena enba 0 50f

* supply ramp with bias_en tied high
vddb vddb 0 pwl(0 0 10u {vdd})
renb vddb enb 1k
xb vddb 0 enb enbb vddb vcmib vcmob tb pb sb nb s2b cb halec_bias
vamb vddb tb_load 0
xltb tb tb tb_load vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpb pb pb vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsb sb sb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnb1 nb nb nb_mid1 0 sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xlnb2 nb_mid1 nb nb_mid2 0 sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xlnb3 nb_mid2 nb nb_mid3 0 sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xlnb4 nb_mid3 nb 0 0 sky130_fd_pr__nfet_01v8 w=0.66 l=16 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xl2b s2b s2b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcb cb cb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvib vcmib 0 16.4p
cvob vcmob 0 50f
cenb enbb 0 50f

.control
set num_threads=1
save time i(vama) i(vamb) i(vdda) v(vcmia)
option method=gear
tran 20n 200u 0 100n

* settled values
meas tran ifin1 avg i(vama) from=90u to=99u
meas tran ifin2 avg i(vama) from=190u to=199u
meas tran ifin3 avg i(vamb) from=190u to=199u
meas tran ibias avg i(vdda) from=90u to=99u
meas tran ioff avg i(vdda) from=5u to=9.5u
meas tran vcmfin avg v(vcmia) from=90u to=99u

* last time outside 5 % of the operating current, for each case
* The operating current is the largest of the three settled ones, so a case
* that stays off never counts as settled and reads the whole window.
let iop = abs(ifin1)
if abs(ifin2) > iop
  let iop = abs(ifin2)
end
if abs(ifin3) > iop
  let iop = abs(ifin3)
end
let ia = i(vama)
let ib = i(vamb)
let vc = v(vcmia)
let n = length(time)
let last1 = 10u
let last2 = 101u
let last3 = 0
let lastv = 10u
let k = 0
while k < n
  let t = time[k]
  if t > 10u
    if t < 99u
      if abs(abs(ia[k]) - iop) > 0.05 * iop
        let last1 = t
      end
      if abs(vc[k] - vcmfin) > 1m
        let lastv = t
      end
    end
  end
  if t > 101u
    if t < 199u
      if abs(abs(ia[k]) - iop) > 0.05 * iop
        let last2 = t
      end
    end
  end
  if t < 199u
    if abs(abs(ib[k]) - iop) > 0.05 * iop
      let last3 = t
    end
  end
  let k = k + 1
end

let t1 = (last1 - 10u) * 1e6
let t2 = (last2 - 101u) * 1e6
let t3 = last3 * 1e6
let tworst = t1
if t2 > tworst
  let tworst = t2
end
if t3 > tworst
  let tworst = t3
end
let tvcm = (lastv - 10u) * 1e6
let iref = abs(ifin1) * 1e6
let ib_ua = abs(ibias) * 1e6
let ioff_na = abs(ioff) * 1e9
echo "t_start_enable_us = $&t1"
echo "t_start_pulse_us = $&t2"
echo "t_start_ramp_us = $&t3"
echo "t_start_us = $&tworst"
echo "i_out_ua = $&iref"
echo "i_bias_ua = $&ib_ua"
echo "i_off_na = $&ioff_na"
echo "vcm_in_v = $&vcmfin"
echo "t_vcm_in_us = $&tvcm"
.endc
.end
