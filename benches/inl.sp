* inl: duty-cycle linearity over seven input levels, endpoint fit
.include ../blocks/asdm.spice
.param vdd=1.8 cpd=2p

.include normal_mode.spice

* PHOTOCURRENT
IPD pd 0 1u

* START NEAR THE OPERATING POINT
.ic v(xdut.vint)=0.9 v(xdut.x)=0.9

* STEP CONTROL
* trtol=1 and at most 4 ns, as in the main bench.
.option trtol=1

.control
set num_threads=1
save v(out)
let index = 0
* Each level runs for nine periods of a 0.6 MHz mid-scale carrier, the slowest
* that the carrier row allows, so three settle and three more are measured.
foreach level 0.05 0.20 0.35 0.50 0.65 0.80 0.95
  let index = index + 1
  let iin_level = $level * 2e-6
  alter @ipd[dc] = iin_level
  let stop = 9 / (4 * $level * (1 - $level) * 0.6e6)
  tran 0.5n $&stop 0 4n
  wrdata inl_{$&index}.txt v(out)
  wrdata inl_{$&index}_iin.txt iin_level
end
.endc
.end
