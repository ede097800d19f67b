* ctrl_cosim: controller under d_cosim, code and pass read after the first gate
.param vdd=1.8
.param carrier_period=1u
.param clk_start=0 clk_stop=1 clk_restart=1
.param test_fall=1 test_rise=2
.param t_read=30u t_end=31u
.include ../../benches/ctrl.spice

* SUPPLY
VDD vdd 0 {vdd}

* CLOCK
* Two pulse trains in series, so the clock can stop and restart.
VCLK1 clk_mid 0 pulse(0 {vdd} {clk_start+10n} 1n 1n 30.25n 62.5n {floor((clk_stop-clk_start)/62.5n)})
VCLK2 clk_src clk_mid pulse(0 {vdd} {clk_restart+10n} 1n 1n 30.25n 62.5n)
RCLK clk_src clk 100

* TEST
VTEST test_src 0 pwl(0 0 1u 0 1.001u {vdd} {test_fall} {vdd} {test_fall+1n} 0 {test_rise} 0 {test_rise+1n} {vdd})
RTEST test_src test 100

* CARRIER
VCARRIER carrier_src 0 pulse(0 {vdd} 300n 1n 1n {carrier_period/2-1n} {carrier_period})
RCARRIER carrier_src carrier 100
CCARRIER carrier 0 50f

* LIMITS
* LIM_LO = 8 and LIM_HI = 32
XCTRL vdd 0 clk test carrier 0 0 0 vdd 0 0 0 0 0 0 0 vdd
+ code0 code1 code2 code3 code4 code5 pass ctrl

* times for the control section
.csparam t_read={t_read}
.csparam t_end={t_end}
.csparam half={vdd/2}

.control
set num_threads=1
save v(vdd) v(test) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(pass)
tran 1n $&t_end

* a measure that fails keeps the value set before it
let supply = -1
meas tran supply find v(vdd) at=$&t_read
let ok = 1
if supply < 0
  let ok = 0
end

* DECODE
let high = supply * 0.8
let low = supply * 0.2
let code_value = 0
let pass_flag = 0
let undefined = 0
let weight = 1
foreach pin code0 code1 code2 code3 code4 code5 pass
  let level = -1
  meas tran level find v($pin) at=$&t_read
  if level < 0
    let ok = 0
  end
  if level > high
    if weight < 64
      let code_value = code_value + weight
    else
      let pass_flag = 1
    end
  else
    if level > low
      let undefined = undefined + 1
    end
  end
  let weight = weight * 2
end

if ok
  echo "code = $&code_value"
  echo "pass = $&pass_flag"
  echo "undefined = $&undefined"
end

* FIRST PASS EDGE
* in clocks after TEST crosses half the supply, only where PASS rises
let pass_peak = -1
meas tran pass_peak max v(pass)
if pass_peak > high
  let t_test = -1
  let t_pass = -1
  meas tran t_test when v(test)=$&half rise=1
  meas tran t_pass when v(pass)=$&half rise=1
  if t_test > 0
    if t_pass > t_test
      let valid_clocks = (t_pass - t_test) / 62.5e-9
      echo "valid_clocks = $&valid_clocks"
    end
  end
end
.endc
.end
