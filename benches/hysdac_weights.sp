* hysdac_weights: IH at the four codes, and the code weights' worst error against code 00
.include ../blocks/bias.spice
.param vdd=1.8 hys1=0 hys0=0

* BASE UNITS
* The one count of hysdac's fixed units. tests/test_hysdac.py checks that the
* block and its layout hold exactly this many.
.param n0=7
.csparam base={n0}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p
xbias vdd 0 iref vcm park nb nbc pb pbc nh vcl bias

* CODE PINS
VHYS1 hys1s 0 {hys1*vdd}
RHYS1 hys1s hys1 100
VHYS0 hys0s 0 {hys0*vdd}
RHYS0 hys0s hys0 100

* OUTPUT
* The Schmitt trigger holds IH near VDD - 0.4 V; the source's current is IH.
VIH ih 0 {vdd-0.4}

xdut vdd 0 nh vcm hys1 hys0 ih hysdac

.control
set num_threads=1
save i(vih)
set ok = 1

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
  op
  let ih_ua = i(vih)*1e6
  if ih_ua <= 0
    set ok = 0
  end
  set ih$code = "$&ih_ua"
end

* WEIGHTS
* Code c should give (N0 + c)/N0 times the current of code 00.
if $ok = 1
  let ih00_ua = $ih0
  let ih01_ua = $ih1
  let ih10_ua = $ih2
  let ih11_ua = $ih3
  let err01 = abs(ih01_ua/((base + 1)/base*ih00_ua) - 1)
  let err10 = abs(ih10_ua/((base + 2)/base*ih00_ua) - 1)
  let err11 = abs(ih11_ua/((base + 3)/base*ih00_ua) - 1)
  compose errors values $&err01 $&err10 $&err11
  let weight_err_pct = 100*vecmax(errors)
  echo "ih00_ua = $&ih00_ua"
  echo "ih01_ua = $&ih01_ua"
  echo "ih10_ua = $&ih10_ua"
  echo "ih11_ua = $&ih11_ua"
  echo "weight_err_pct = $&weight_err_pct"
end
.endc
.end
