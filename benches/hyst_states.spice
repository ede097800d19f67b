
* INPUT
* INP starts 0.3 V on the resting side of a state, ramps to a hold level and stays.
.param vstart=1.15 vhold=0.85
VIN vins 0 pwl(0 {vstart} 0.3u {vstart} 0.8u {vhold} 3u {vhold})
RIN vins inp 1k

.control
set num_threads=1
save v(vcm)
op
let vcm0 = v(vcm)
set vcm0 = "$&vcm0"
echo "code state ih_a id_a b0_v in_a an_v off_a unit_vds_v b_v tg_v vp_v vn_v" > hyst_states.txt
echo "code state thr_v ih_a off_a id_a b_v in_a an_v limh_a liml_a vp_v vn_v ob_v oa_v oip_a oin_a vds_v vdso_v node_b_v node_tg_v" > hyst_trip.txt
echo "name value" > hyst_supply.txt

* PROBE NAMES
set pch = msky130_fd_pr__pfet_01v8_lvt
set nch = msky130_fd_pr__nfet_01v8_lvt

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

  * The switching inverter of a state is the one whose output takes IH: the INP
  * inverter (XM1, XM2) with Q low, the INN inverter (XM3, XM4) with Q high. Its
  * PMOS current is ID. The other inverter carries only the pair's off device and
  * a limiter.
  foreach high 1 0
    if $high = 1
      set state = qhigh
      set side = 1
      set nd = xm3
      set pd = xm4
      set no = xm1
      set po = xm2
      set on = xm6
      set off = xm5
    else
      set state = qlow
      set side = -1
      set nd = xm1
      set pd = xm2
      set no = xm3
      set po = xm4
      set on = xm5
      set off = xm6
    end
    let start = $vcm0 + 0.3*$side
    set start = "$&start"
    alterparam vstart = $start

    * FOLD BY BISECTION
    * The distance of the hold from VCM, toward the threshold, is halved 11 times
    * between 0 (the rest point, which must hold) and 0.3 V (which must flip), to
    * 0.15 mV. A trial holds when Q keeps its level to the end of the hold.
    set held = 0
    set flipped = 0.3
    set valid = 1
    foreach bound 0 0.3
      let hold = $vcm0 - $bound*$side
      set hold = "$&hold"
      alterparam vhold = $hold
      reset
      save v(q) v(vdd)
      * Only the settled level at the end of the hold is read, so a 10 ns step is enough.
      tran 5n 2.5u 0 10n
      let q_end = -10
      meas tran q_end find v(q) at=2.45u
      if q_end lt -5
        set valid = 0
      end
      let up = q_end gt 0.5*v(vdd)[0]
      if up ne $high
        if $bound = 0
          set valid = 0
        end
      else
        if $bound = 0.3
          set valid = 0
        end
      end
    end
    if $valid = 1
      repeat 11
        let trial = ($held + $flipped)/2
        set trial = "$&trial"
        let hold = $vcm0 - $trial*$side
        set hold = "$&hold"
        alterparam vhold = $hold
        reset
        save v(q) v(vdd)
        * Only the settled level at the end of the hold is read, so a 10 ns step is enough.
        tran 5n 2.5u 0 10n
        * A failed measure voids the search, so no trip row is written.
        let q_end = -10
        meas tran q_end find v(q) at=2.45u
        if q_end lt -5
          set valid = 0
        end
        let up = q_end gt 0.5*v(vdd)[0]
        if up eq $high
          set held = $trial
        else
          set flipped = $trial
        end
      end
    end

    * REST AT VCM AND HOLD SHORT OF THE FOLD
    * The trip point is held 3 mV short of the last trial that held, and its row
    * gives that trial's distance from VCM as the threshold.
    foreach trip 0 1
      if $trip = 0
        let distance = 0
      else
        let distance = $held - 0.003
      end
      set distance = "$&distance"
      let hold = $vcm0 - $distance*$side
      set hold = "$&hold"
      alterparam vhold = $hold
      reset
      save v(inp) v(q) v(ih) v(xhys.d0) v(xhys.d1) v(vdd) v(xq.b) v(xq.tg) v(xq.vp) v(xq.vn) i(vddq) i(vddh)
      save @m.xq.xm5.{$pch}[id] @m.xq.xm6.{$pch}[id] @m.xq.xmch.{$pch}[id] @m.xq.xmcl.{$nch}[id]
      save @m.xq.{$pd}a.{$pch}[id] @m.xq.{$pd}b.{$pch}[id] @m.xq.{$pd}a.{$pch}[vgs] @m.xq.{$pd}a.{$pch}[vth] @m.xq.{$pd}a.{$pch}[vds]
      save @m.xq.{$nd}a.{$nch}[id] @m.xq.{$nd}b.{$nch}[id] @m.xq.{$nd}a.{$nch}[vgs] @m.xq.{$nd}a.{$nch}[vth]
      save @m.xq.{$po}a.{$pch}[id] @m.xq.{$po}b.{$pch}[id] @m.xq.{$po}a.{$pch}[vgs] @m.xq.{$po}a.{$pch}[vth] @m.xq.{$po}a.{$pch}[vds]
      save @m.xq.{$no}a.{$nch}[id] @m.xq.{$no}b.{$nch}[id] @m.xq.{$no}a.{$nch}[vgs] @m.xq.{$no}a.{$nch}[vth]
      save @m.xhys.xm18a.msky130_fd_pr__pfet_01v8[id] @m.xhys.xm19a.msky130_fd_pr__pfet_01v8[id] @m.xhys.xm20a.msky130_fd_pr__pfet_01v8[id] @m.xhys.xm21a.msky130_fd_pr__pfet_01v8[id]
      * The levels are read once settled, over the last 0.4 us, so a 10 ns step is enough.
      tran 5n 3u 0 10n
      set from = 2.5u
      set to = 2.9u

      * a failed measure keeps the old value, so clear each one first
      let q_v = -1
      let i_on = 0
      let i_off = 0
      let i_limh = 0
      let i_liml = 0
      let vih = 0
      let vd0 = 0
      let vd1 = 0
      let vb = 0
      let vtg = 0
      let vvp = 0
      let vvn = 0
      meas tran q_v avg v(q) from=$from to=$to
      meas tran i_on avg @m.xq.{$on}.{$pch}[id] from=$from to=$to
      meas tran i_off avg @m.xq.{$off}.{$pch}[id] from=$from to=$to
      meas tran i_limh avg @m.xq.xmch.{$pch}[id] from=$from to=$to
      meas tran i_liml avg @m.xq.xmcl.{$nch}[id] from=$from to=$to
      meas tran vih avg v(ih) from=$from to=$to
      meas tran vd0 avg v(xhys.d0) from=$from to=$to
      meas tran vd1 avg v(xhys.d1) from=$from to=$to
      meas tran vb avg v(xq.b) from=$from to=$to
      meas tran vtg avg v(xq.tg) from=$from to=$to
      meas tran vvp avg v(xq.vp) from=$from to=$to
      meas tran vvn avg v(xq.vn) from=$from to=$to

      * switching and other inverter, both fingers of each device
      foreach switching 1 0
        if $switching = 1
          set pm = $pd
          set nm = $nd
        else
          set pm = $po
          set nm = $no
        end
        let ipa = 0
        let ipb = 0
        let vgsp = 0
        let vthp = 0
        let vdsp = 0
        let ina = 0
        let inb = 0
        let vgsn = 0
        let vthn = 0
        meas tran ipa avg @m.xq.{$pm}a.{$pch}[id] from=$from to=$to
        meas tran ipb avg @m.xq.{$pm}b.{$pch}[id] from=$from to=$to
        meas tran vgsp avg @m.xq.{$pm}a.{$pch}[vgs] from=$from to=$to
        meas tran vthp avg @m.xq.{$pm}a.{$pch}[vth] from=$from to=$to
        meas tran vdsp avg @m.xq.{$pm}a.{$pch}[vds] from=$from to=$to
        meas tran ina avg @m.xq.{$nm}a.{$nch}[id] from=$from to=$to
        meas tran inb avg @m.xq.{$nm}b.{$nch}[id] from=$from to=$to
        meas tran vgsn avg @m.xq.{$nm}a.{$nch}[vgs] from=$from to=$to
        meas tran vthn avg @m.xq.{$nm}a.{$nch}[vth] from=$from to=$to
        set ok = 0
        if ipa ne 0 and ipb ne 0 and ina ne 0 and inb ne 0 and vgsp ne 0 and vgsn ne 0
          set ok = 1
        end
        if $switching = 1
          set ok_s = $ok
          let ip_s = abs(ipa) + abs(ipb)
          let in_s = abs(ina) + abs(inb)
          let b_s = abs(vgsp) - abs(vthp)
          let a_s = vgsn - vthn
          let vds_s = abs(vdsp)
        else
          set ok_o = $ok
          let ip_o = abs(ipa) + abs(ipb)
          let in_o = abs(ina) + abs(inb)
          let b_o = abs(vgsp) - abs(vthp)
          let a_o = vgsn - vthn
          let vds_o = abs(vdsp)
        end
      end

      * A state that did not hold its Q writes no row, so the post script fails.
      set kept = 0
      if $high = 1 and q_v > 0.9*v(vdd)[0]
        set kept = 1
      end
      if $high = 0 and q_v > 0 and q_v < 0.1*v(vdd)[0]
        set kept = 1
      end
      if $trip = 1 and $valid = 0
        set kept = 0
      end
      if $kept = 1 and $ok_s = 1 and $ok_o = 1 and i_on ne 0 and i_off ne 0 and vvp > 0 and vvn > 0
        let ion = abs(i_on)
        let ioff = abs(i_off)
        let ilimh = abs(i_limh)
        let iliml = abs(i_liml)
        if $trip = 0
          let ih_sum = ion + ioff
          * a switched unit's drain sits one switch drop below IH when its bit is set
          let vds = v(vdd)[0] - vih
          if $code = 1 or $code = 3
            let vds = min(vds, v(vdd)[0] - vd0)
          end
          if $code = 2 or $code = 3
            let vds = min(vds, v(vdd)[0] - vd1)
          end
          echo "$code $state $&ih_sum $&ip_s $&b_s $&in_s $&a_s $&ioff $&vds $&vb $&vtg $&vvp $&vvn" >> hyst_states.txt
        else
          echo "$code $state $held $&ion $&ioff $&ip_s $&b_s $&in_s $&a_s $&ilimh $&iliml $&vvp $&vvn $&b_o $&a_o $&ip_o $&in_o $&vds_s $&vds_o $&vb $&vtg" >> hyst_trip.txt
        end
      end

      * UNIT WEIGHTS AND SUPPLY AT THE DEFAULT CODE AND AT CODE 11
      if $trip = 0 and $code = 3 and $high = 0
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
      if $trip = 0 and $code = 1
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
end
.endc
.end
