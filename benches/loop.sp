* loop: integrator loop gain and phase margin, Tian probe between X and the OTA
.include ../blocks/bias.spice
.include ../blocks/ota.spice
.include ../blocks/cint.spice
.include ../blocks/fbsource.spice
.include ../blocks/steer.spice
.include ../blocks/inswap.spice

.param vdd=1.8
.param cpd=2p

.include loop_rig.spice

.control
set num_threads=1
save v(vcm) v(x) v(xn) v(vint) i(vprobe)

* photodiode sizing
op
set sizing = $curplot
let cpd_target = @cpdset[capacitance]
let cpd_first = @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[cd]
let area_new = @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[area]*cpd_target/cpd_first
let perim_new = 4*sqrt(area_new)
alter @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[area] = $&area_new
alter @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[pj] = $&perim_new

* operating point check
op
let cpd_err = abs(@d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[cd]/{$sizing}.cpd_target - 1)
let dx = abs(v(x) - v(vcm))
let dint = abs(v(vint) - v(vcm))
if cpd_err > 0.01
  set offpoint
end
if dx > 10m
  set offpoint
end
if dint > 10m
  set offpoint
end
let cpd_pf = @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[cd]*1e12
echo "info: photodiode $&cpd_pf pF, VCM $&v(vcm) V, X $&v(x) V, VINT $&v(vint) V"

* voltage injection, then current injection
ac dec 20 1 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g

let tv = -{$voltage_run}.v(x)/{$voltage_run}.v(xn)
let ir = -i(vprobe)
let ti = (1 - ir)/ir
let loop_t = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_t)
let loop_ph = 180/pi*cph(loop_t)

let unity_hz = 0
meas ac unity_hz when loop_db=0 fall=1
let unity_phase = 0
meas ac unity_phase find loop_ph at=unity_hz
if unity_hz <= 0
  set offpoint
end
if $?offpoint = 0
  let pm_deg = 180 + unity_phase
  let ugf_mhz = unity_hz/1e6
  let loop_gain_db = loop_db[0]
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "loop_gain_db = $&loop_gain_db"
end

* loop gain for the plots
wrdata loop_gain.txt loop_db loop_ph
.endc
.end
