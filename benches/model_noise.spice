.param cpd=2p

.control
set num_threads=1
* no save list: it would drop the noise vectors

* BALANCE
op
let iph_trim = 2u - (v(vint) - v(x))/1meg
set iph_trim = "$&iph_trim"
alter iph dc = $iph_trim
alter rdc resistance = 1g
op
set ok = 1
let dx = abs(v(x) - v(vcm))
let dint = abs(v(vint) - v(vcm))
if dx > 10m or dint > 10m
  set ok = 0
end
echo "info: IPH trimmed to $iph_trim A to match IFB"

* SPECTRUM
* The solver is left at its default: KLU breaks .noise.
noise v(vint) iph dec 20 1 10k 1
set total_plot = $curplot
setplot previous
echo "info: totals in $total_plot, spectrum in $curplot"
let points = length(inoise_spectrum)
if points < 81
  set ok = 0
end
if $ok = 1
  wrdata model_noise_spectrum.txt inoise_spectrum
end
let in_total = {$total_plot}.inoise_total
echo "info: ngspice's own total $&in_total A rms"
.endc
.end
