.control
set num_threads=1
save v(inp) v(q) v(vcm) v(vdd)
op
let vcm0 = v(vcm)
let half = v(vdd)/2
set vcm0 = "$&vcm0"
set half = "$&half"
alterparam vmid = $vcm0
echo "code vh_v" > hyst_sweep.txt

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
  * A 5 ns step is 0.15 mV of the triangle, well under the threshold's resolution.
  tran 5n 40u 0 5n

  * a failed measure keeps the old value, so clear each one first
  * A code whose thresholds were not both found writes no row, so the post script fails.
  let vup = 0
  let vdn = 0
  meas tran vup find v(inp) when v(q)=$half rise=1
  meas tran vdn find v(inp) when v(q)=$half fall=2
  if vup > 0 and vdn > 0 and vdn < vup
    let vh = vup - vdn
    echo "$code $&vh" >> hyst_sweep.txt
  end
end
.endc
.end
