* overrange: clamp level at 4 uA and recovery of the carrier back at 1 uA
.include ../blocks/asdm.spice
.param vdd=1.8 cpd=2p

.include normal_mode.spice

* PHOTOCURRENT: 4 UA FOR 20 US, THEN 1 UA
IPD pd 0 pwl(0 4u 20u 4u 20.01u 1u)

.ic v(xdut.vint)=0.9 v(xdut.x)=0.9

* STEP CONTROL
* trtol=1 and at most 4 ns, as in the main bench.
.option trtol=1

.control
set num_threads=1
save v(out) v(xdut.x)
let index = 0
foreach capacitance 0.5p 2p 5p
  let index = index + 1
  alterparam cpd=$capacitance
  reset
  tran 0.5n 45u 0 4n
  wrdata overrange_{$&index}.txt v(out) v(xdut.x)
end
.endc
.end
