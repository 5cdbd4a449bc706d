bluquad noise: .noise of each integrator output in each held phase, for the sampled-noise estimate
.include benches/held_fixture.spice

btemp tempc 0 v = temper
.save v(tempc) onoise_spectrum inoise_spectrum onoise_total inoise_total

.control
let temp_c = v(tempc)
let unit = @c.xph1.xsc1.xcap_1.c1[capacitance]
set temp_c = $&temp_c
let ca = 24*unit
let c1 = 5*unit
let c4 = 5*unit
let cb = 18*unit
let c3 = 10*unit
let c6 = 10*unit
echo "temp_c $&temp_c" > noise.txt
foreach name ca c1 c4 cb c3 c6
  let value = {$name}
  echo "{$name} $&value" >> noise.txt
end

* poly resistors must be noisy: the vcm divider against kT/C of its decoupling
let cvcm = @c.xph1.xbias.xcc1.c1[capacitance] + @c.xph1.xbias.xcc2.c1[capacitance] + 30f
set cvcm = $&cvcm
noise v(xph1.vcm) v.xph1.vsig dec 50 1k 10g
let res_noise_ratio = onoise_total^2/(1.380649e-23*($temp_c + 273.15)/$cvcm)
echo "res_noise_ratio = $&res_noise_ratio"
if res_noise_ratio < 0.7
  echo "Error: the vcm divider makes less noise than kT/C, so the poly resistors are noiseless in .noise"
end
destroy all

* integrated from 1 kHz to 10 GHz, differential
foreach phase 1 2
  noise v(xph{$phase}.mid_p, xph{$phase}.mid_n) v.xph{$phase}.vsig dec 50 1k 10g
  let variance = onoise_total^2
  echo "n1p{$phase} $&variance" >> noise.txt
  destroy all
  noise v(xph{$phase}.outp, xph{$phase}.outn) v.xph{$phase}.vsig dec 50 1k 10g
  let variance = onoise_total^2
  echo "n2p{$phase} $&variance" >> noise.txt
  destroy all
end
.endc
.end
