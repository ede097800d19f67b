* ratio: test-mode replica sink against half the feedback source, signed currents
.include ../blocks/bias.spice
.include ../blocks/fbsource.spice
.param vdd=1.8

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p

* BLOCKS
xbias vdd 0 iref vcm park nb nbc pb pbc nh vcl bias
xfb vdd 0 pb pbc nbc ifb irep fbsource

* OUTPUTS HELD AT PARK
* The ammeters read IFB as sourced into PARK and IREP as drawn from it, so a
* replica of the wrong sign gives a negative IREP and an error near -300%.
VIFB ifb park 0
VIREP park irep 0

.control
set num_threads=1
op
let ifb_ua = i(vifb)*1e6
let irep_ua = i(virep)*1e6
let err = 100*(2*i(virep)/i(vifb) - 1)
let vcm_v = v(vcm)
let park_mv = 1000*(v(park) - v(vcm))
echo "ifb_ua = $&ifb_ua"
echo "irep_ua = $&irep_ua"
echo "vcm_v = $&vcm_v"
echo "park_offset_mv = $&park_mv"
echo "err_pct = $&err"
print v(pb) v(xbias.nd1) v(xbias.pbr) v(xbias.gc) v(iref) v(pbc) v(xbias.sa) v(xfb.sa) v(nbc) v(xfb.na)
.endc
.end
