* noise: input-referred current noise at X, 1 Hz to 10 kHz, loop balanced at 2 uA
.include ../blocks/bias.spice
.include ../blocks/ota.spice
.include ../blocks/cint.spice
.include ../blocks/fbsource.spice
.include ../blocks/steer.spice
.include ../blocks/inswap.spice

.param vdd=1.8
.param cpd=2p

.include noise_rig.spice

.control
set num_threads=1
* no save list: it would drop the noise vectors

* balance
op
let iph_trim = 2u - (v(vint) - v(x))/1meg
set iph_value = "$&iph_trim"
alter iph dc = $&iph_trim
alter rdc resistance = 1g
op
let dx = abs(v(x) - v(vcm))
let dint = abs(v(vint) - v(vcm))
if dx > 10m
  set offpoint
end
if dint > 10m
  set offpoint
end
echo "info: IPH trimmed to $iph_value A to match IFB"

noise v(vint) iph dec 20 1 10k 1
setplot noise3
let in_total = inoise_total
if in_total <= 0
  set offpoint
end
if $?offpoint = 0
  let in_rms_na = in_total*1e9
  echo "in_rms_na = $&in_rms_na"

  * main contributors, rms over the band
  let in_iref_na = 0
  foreach dev xn1 xn2
    let in_iref_na = in_iref_na + inoise_total.m.xbias.{$dev}.msky130_fd_pr__nfet_01v8^2
  end
  let in_pbdiode_na = 0
  foreach dev xpa1 xpa2 xpa3 xpa4 xpb1 xpb2 xpb3 xpb4
    let in_pbdiode_na = in_pbdiode_na + inoise_total.m.xbias.{$dev}.msky130_fd_pr__pfet_01v8^2
  end
  let in_units_na = 0
  foreach dev xpa1 xpa2 xpa3 xpa4 xpb1 xpb2 xpb3 xpb4
    let in_units_na = in_units_na + inoise_total.m.xfb.{$dev}.msky130_fd_pr__pfet_01v8^2
  end
  let in_ota_na = 0
  foreach dev xm1 xm2
    let in_ota_na = in_ota_na + inoise_total.m.xota.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
  end
  let in_iref_na = 1e9*sqrt(in_iref_na)
  let in_pbdiode_na = 1e9*sqrt(in_pbdiode_na)
  let in_units_na = 1e9*sqrt(in_units_na)
  let in_ota_na = 1e9*sqrt(in_ota_na)
  echo "in_iref_na = $&in_iref_na"
  echo "in_pbdiode_na = $&in_pbdiode_na"
  echo "in_units_na = $&in_units_na"
  echo "in_ota_na = $&in_ota_na"
end
.endc
.end
