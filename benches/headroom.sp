headroom: smallest Vds - Vdsat of the HALEC OTA's stacked devices, summing nodes 0.2 V above and below vcm_in

* supply and bias block
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias vdd 0 bias_en bias_en_b 0 vcm_in vcm_out ib_tail ib_pcas ib_sink ib_ncas ib_stage2 ib_cmfb halec_bias

* summing nodes follow vcm_in with a step of either sign
ebase vbase 0 vcm_in 0 1
vshift vsum vbase dc 0.2

* phases held in phase 1
vdem1 dem1_s 0 {vdd}
vdem1b dem1_b_s 0 0
vdem2 dem2_s 0 0
vdem2b dem2_b_s 0 {vdd}
rdem1 dem1_s dem1 1k
rdem1b dem1_b_s dem1_b 1k
rdem2 dem2_s dem2 1k
rdem2b dem2_b_s dem2_b 1k

* OTA and capacitor array
xstage1 vdd 0 sump sumn o1p o1n vcmfb dem1 dem1_b dem2 dem2_b ib_tail ib_pcas ib_sink ib_ncas halec_stage1
xstage2 vdd 0 o1p o1n outp outn bias_en_b ib_stage2 halec_stage2
xcmfb vdd 0 outp outn vcm_out vcmfb ib_cmfb halec_cmfb
xcaps cinp cinn sump sumn outp outn halec_caps
cloadp outp 0 5p
cloadn outn 0 5p

* electrodes and input switches
* The electrode common mode moves with the summing nodes, so that the DC gain
* network below holds them at vcm_in plus the step.
velp elp vsum dc 0
veln eln vsum dc 0
relp elp elp_sw 2k
reln eln eln_sw 2k
rswp elp_sw cinp 3k
rswn eln_sw cinn 3k

* summing-node bias and DC gain network of 40
rbiasp sump vsum 10g
rbiasn sumn vsum 10g
rdcinp cinp sump 1g
rdcinn cinn sumn 1g
rdcfbp outp sump 40g
rdcfbn outn sumn 40g

.control
set num_threads=1
save outp outn sump sumn vcm_in xstage1.folda o1p xstage1.srcp xstage1.tail vcmfb xbias.fold xbias.lift

* stacked devices, with the top device of each composite sink
set devices = ( xstage1.xmtail1.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xstage1.xminp.msky130_fd_pr__pfet_01v8_lvt xstage1.xminn.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xstage1.xmsinka1t.msky130_fd_pr__nfet_01v8 xstage1.xmsinkb1t.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xstage1.xmncasp.msky130_fd_pr__nfet_01v8 xstage1.xmncasn.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xstage1.xmsrcp1.msky130_fd_pr__pfet_01v8 xstage1.xmsrcn1.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xstage1.xmpcasp.msky130_fd_pr__pfet_01v8 xstage1.xmpcasn.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xstage2.xmdrvp.msky130_fd_pr__pfet_01v8 xstage2.xmdrvn.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xstage2.xmsinkp1.msky130_fd_pr__nfet_01v8 xstage2.xmsinkn1.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcmfb.xmtail1.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xcmfb.xmavg.msky130_fd_pr__pfet_01v8_lvt xcmfb.xmcomp.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xbias.xrepsnk.msky130_fd_pr__nfet_01v8 xbias.xfsnk1.msky130_fd_pr__nfet_01v8 )

* folding-node conductance over gm1 at rest
* One sink unit is two devices in series, whose output conductance is
* gds_top gds_bottom / (gm_top + gmbs_top + gds_top + gds_bottom).
alter vshift dc = 0
op
let vcm = v(vcm_in)
let fold = v(xbias.fold)
let lift = v(xbias.lift)
echo "vcm_in $&vcm V, folding-node replica $&fold V, lift $&lift V"
let gm1 = @m.xstage1.xminp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gpair = @m.xstage1.xminp.msky130_fd_pr__pfet_01v8_lvt[gds]
let gtop = @m.xstage1.xmsinka1t.msky130_fd_pr__nfet_01v8[gds]
let gbottom = @m.xstage1.xmsinka1b.msky130_fd_pr__nfet_01v8[gds]
let gmtop = @m.xstage1.xmsinka1t.msky130_fd_pr__nfet_01v8[gm] + @m.xstage1.xmsinka1t.msky130_fd_pr__nfet_01v8[gmbs]
let gsink = 4 * gtop * gbottom / (gmtop + gtop + gbottom)
let gfold_ratio = (gpair + gsink) / gm1
let gm1_us = gm1 * 1e6
let gpair_us = gpair * 1e6
let gsink_us = gsink * 1e6
echo "gm1 $&gm1_us uS, pair gds $&gpair_us uS, sinks $&gsink_us uS"
echo "gfold_ratio = $&gfold_ratio"

* steps of both signs, outputs at rest and 300 mV each way from vdd/2
set worst = 10
foreach shift 0.2 -0.2
  alter vshift dc = $shift
  foreach electrode 0 0.0075 -0.0075
    let opposite = -$electrode
    alter velp dc = $electrode
    alter veln dc = $&opposite
    op
    let outputs_mv = 1000 * (v(outp) - v(outn))
    echo "step $shift V, electrode difference $electrode V x 2: outputs apart by $&outputs_mv mV"
    let vcm = v(vcm_in)
    let fold = v(xstage1.folda)
    let first = v(o1p)
    let source = v(xstage1.srcp)
    let tail = v(xstage1.tail)
    let feedback = v(vcmfb)
    echo "  nodes (V): vcm_in $&vcm, folding $&fold, o1p $&first, PMOS source drain $&source, tail $&tail, vcmfb $&feedback"
    foreach device $devices
      let margin = abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])
      echo "  $device: $&margin V"
      if margin < $worst
        set worst = $&margin
      end
    end
  end
end

let margin_mv = 1000 * $worst
echo "margin_mv = $&margin_mv"
.endc
.end
