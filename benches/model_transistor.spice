.param cpd=2p iin=1u

* PHOTOCURRENT
IPD pd 0 {iin}

* START NEAR THE OPERATING POINT
.ic v(xdut.vint)=0.9 v(xdut.x)=0.9

* STEP CONTROL
* trtol=1 and at most 4 ns, as in the main bench.
.option trtol=1

.control
set num_threads=1
save v(out) v(vdd)

* The run is paused every 0.25 us and ends once OUT holds six whole periods after
* three successive periods first agree within 0.5%, as measure.py's duty_cycle
* finds them. 30 us is only a ceiling.
stop when time > 2u
tran 0.5n 30u 0 4n
let pause = 2u
let half = v(vdd)[0]/2
set half = "$&half"
set done = 0
while $done = 0

  * RISING EDGES OF OUT SO FAR
  let points = length(v(out))
  let above = v(out) gt $half
  let step = above[1,points-1] - above[0,points-2]
  let rises = floor(mean(step gt 0)*length(step) + 0.5)
  let first = -1
  if rises ge 4
    let edge = vector(rises)
    let k = 0
    while k lt rises
      let at = 0
      meas tran at when v(out)=$half rise=$&k+1
      let edge[k] = at
      let k = k + 1
    end

    * FIRST SETTLED EDGE
    let k = 0
    while k le rises - 4
      if first lt 0
        let period0 = edge[k+1] - edge[k]
        let period1 = edge[k+2] - edge[k+1]
        let period2 = edge[k+3] - edge[k+2]
        let longest = max(max(period0, period1), period2)
        let shortest = min(min(period0, period1), period2)
        if longest/shortest - 1 le 0.005
          let first = k
        end
      end
      let k = k + 1
    end
  end

  if first ge 0 and rises - 1 - first ge 6
    set done = 1
  else
    let pause = pause + 0.25u
    if pause gt 30u
      set done = 1
    else
      set next = "$&pause"
      delete all
      stop when time > $next
      resume
    end
  end
end

wrdata model_transistor_wave.txt v(out) v(vdd)
.endc
.end
