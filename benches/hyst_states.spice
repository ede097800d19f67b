
* INPUT
* INP comes down to VCM from above and is held there (Q high, IH into TG), then
* comes back up to VCM from below and is held again (Q low, IH into B).
VIN vins 0 pwl(0 {vmid+0.3} 1u {vmid} 4u {vmid} 5u {vmid-0.3} 6u {vmid} 9u {vmid})
RIN vins inp 1k

.control
set num_threads=1
save v(vcm)
op
let vcm0 = v(vcm)
set vcm0 = "$&vcm0"
alterparam vmid = $vcm0
echo "code state ih_a id_a b0_v in_a an_v off_a unit_vds_v b_v tg_v" > hyst_states.txt
echo "name value" > hyst_supply.txt

* CODES 00 TO 11
foreach code 0 1 2 3
  if $code = 0
    alterparam hys1 = 0
    alterparam hys0 = 0
  end
  if $code = 1
    alterparam hys1 = 0
    alterparam hys0 = 1
  end
  if $code = 2
    alterparam hys1 = 1
    alterparam hys0 = 0
  end
  if $code = 3
    alterparam hys1 = 1
    alterparam hys0 = 1
  end
  reset
  save v(inp) v(q) v(ih) v(vdd) v(vcm) v(xq.b) v(xq.tg) i(vddq) i(vddh) @m.xq.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
  save @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xq.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq.xm2.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xq.xm2.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xq.xm4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xq.xm4.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xq.xm4.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xhys.xm18a.msky130_fd_pr__pfet_01v8[id] @m.xhys.xm19a.msky130_fd_pr__pfet_01v8[id] @m.xhys.xm20a.msky130_fd_pr__pfet_01v8[id] @m.xhys.xm21a.msky130_fd_pr__pfet_01v8[id]
  tran 5n 9u

  * EACH STATE HELD AT VCM
  * The switching inverter of a state is the one whose output takes IH: the INP
  * inverter (XM1, XM2) with Q low, the INN inverter (XM3, XM4) with Q high.
  foreach high 1 0
    if $high = 1
      set state = qhigh
      set from = 3.5u
      set to = 3.9u
      set nd = xm3
      set pd = xm4
    else
      set state = qlow
      set from = 8.5u
      set to = 8.9u
      set nd = xm1
      set pd = xm2
    end
    * a failed measure keeps the old value, so clear each one first
    let q_v = -1
    let ih5 = 0
    let ih6 = 0
    let vih = 0
    let vb = 0
    let vtg = 0
    let ip = 0
    let vgsp = 0
    let vthp = 0
    let i_n = 0
    let vgsn = 0
    let vthn = 0
    meas tran q_v avg v(q) from=$from to=$to
    meas tran ih5 avg @m.xq.xm5.msky130_fd_pr__pfet_01v8_lvt[id] from=$from to=$to
    meas tran ih6 avg @m.xq.xm6.msky130_fd_pr__pfet_01v8_lvt[id] from=$from to=$to
    meas tran vih avg v(ih) from=$from to=$to
    meas tran vb avg v(xq.b) from=$from to=$to
    meas tran vtg avg v(xq.tg) from=$from to=$to
    meas tran ip avg @m.xq.{$pd}.msky130_fd_pr__pfet_01v8_lvt[id] from=$from to=$to
    meas tran vgsp avg @m.xq.{$pd}.msky130_fd_pr__pfet_01v8_lvt[vgs] from=$from to=$to
    meas tran vthp avg @m.xq.{$pd}.msky130_fd_pr__pfet_01v8_lvt[vth] from=$from to=$to
    meas tran i_n avg @m.xq.{$nd}.msky130_fd_pr__nfet_01v8_lvt[id] from=$from to=$to
    meas tran vgsn avg @m.xq.{$nd}.msky130_fd_pr__nfet_01v8_lvt[vgs] from=$from to=$to
    meas tran vthn avg @m.xq.{$nd}.msky130_fd_pr__nfet_01v8_lvt[vth] from=$from to=$to

    * A state that did not hold its Q writes no row, so the post script fails.
    set held = 0
    if $high = 1 and q_v > 0.9*v(vdd)[0]
      set held = 1
    end
    if $high = 0 and q_v > 0 and q_v < 0.1*v(vdd)[0]
      set held = 1
    end
    if $held = 1 and ih5 ne 0 and ih6 ne 0 and ip ne 0 and i_n ne 0
      let ih_sum = abs(ih5) + abs(ih6)
      let off_i = min(abs(ih5), abs(ih6))
      let id = abs(ip)
      let b0 = abs(vgsp) - abs(vthp)
      let inn = abs(i_n)
      let an = vgsn - vthn
      let vds = v(vdd)[0] - vih
      echo "$code $state $&ih_sum $&id $&b0 $&inn $&an $&off_i $&vds $&vb $&vtg" >> hyst_states.txt
    end

    * UNIT WEIGHTS AND SUPPLY AT THE DEFAULT CODE AND AT CODE 11
    if $code = 3 and $high = 0
      let i18 = 0
      let i19 = 0
      let i20 = 0
      let i21 = 0
      meas tran i18 avg @m.xhys.xm18a.msky130_fd_pr__pfet_01v8[id] from=$from to=$to
      meas tran i19 avg @m.xhys.xm19a.msky130_fd_pr__pfet_01v8[id] from=$from to=$to
      meas tran i20 avg @m.xhys.xm20a.msky130_fd_pr__pfet_01v8[id] from=$from to=$to
      meas tran i21 avg @m.xhys.xm21a.msky130_fd_pr__pfet_01v8[id] from=$from to=$to
      if i18 ne 0 and i19 ne 0 and i20 ne 0 and i21 ne 0
        let w19 = abs(i19/i18 - 1)*100
        let w20 = abs(i20/i18 - 1)*100
        let w21 = abs(i21/i18 - 1)*100
        let weight = max(max(w19, w20), w21)
        echo "unit_weight_pct $&weight" >> hyst_supply.txt
      end
    end
    if $code = 1
      let iq = 0
      let ihd = 0
      meas tran iq avg i(vddq) from=$from to=$to
      meas tran ihd avg i(vddh) from=$from to=$to
      if iq ne 0 and ihd ne 0
        let iq_ua = abs(iq)*1e6
        let ihd_ua = abs(ihd)*1e6
        echo "schmitt_{$state}_ua $&iq_ua" >> hyst_supply.txt
        echo "hysdac_{$state}_ua $&ihd_ua" >> hyst_supply.txt
      end
    end
  end
end
.endc
.end
