.param cpd=2p

.control
set num_threads=1
save v(vcm) v(x) v(xn) v(vint) i(vprobe)

* PHOTODIODE SIZING
op
set sizing = $curplot
let cpd_target = @cpdset[capacitance]
let cpd_first = @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[cd]
let area_new = @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[area]*cpd_target/cpd_first
let perim_new = 4*sqrt(area_new)
alter @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[area] = $&area_new
alter @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[pj] = $&perim_new

* OPERATING POINT CHECK
op
set ok = 1
let cpd_err = abs(@d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[cd]/{$sizing}.cpd_target - 1)
let dx = abs(v(x) - v(vcm))
let dint = abs(v(vint) - v(vcm))
if cpd_err > 0.01 or dx > 10m or dint > 10m
  set ok = 0
end
let cpd_pf = @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[cd]*1e12
echo "info: photodiode $&cpd_pf pF, VCM $&v(vcm) V, X $&v(x) V, VINT $&v(vint) V"

* VOLTAGE INJECTION, THEN CURRENT INJECTION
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
let unity_hz = 0
meas ac unity_hz when loop_db=0 fall=1
if unity_hz <= 0
  set ok = 0
end

echo "name value" > model_loop.txt
if $ok = 1
  let gain = abs(loop_t[0])
  echo "ota_gain $&gain" >> model_loop.txt
  echo "ota_ugf_hz $&unity_hz" >> model_loop.txt
end
.endc
.end
