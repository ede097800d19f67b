
* INPUT
* A 300 mV triangle about VCM at 30 mV/us, through the OTA's output resistance.
VIN vins 0 pwl(0 {vmid+0.3} 1u {vmid-0.3} 20u {vmid+0.3} 40u {vmid-0.3})
RIN vins inp 1k
