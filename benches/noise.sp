bluquad noise: .noise across each sampling capacitor in its held phase, for the sampled-noise estimate
.include benches/held_fixture.spice

btemp tempc 0 v = temper
.save v(tempc) onoise_spectrum inoise_spectrum onoise_total inoise_total

* capacitor counts of the 0.2 pF unit, as in bq_sc1 and bq_sc2
.param ca_units=24 c1_units=5 c4_units=5 cb_units=18 c3_units=10 c6_units=10
.csparam ca_units={ca_units} c1_units={c1_units} c4_units={c4_units}
.csparam cb_units={cb_units} c3_units={c3_units} c6_units={c6_units}

* bench-only sum: out = base + gain times the differential voltage across a capacitor pair,
* top plate minus bottom plate on each side. E sources draw no current and make no noise.
.subckt bq_across base out ap bp an bn gain=1
eplus mid base ap bp {gain}
eminus out mid bn an {gain}
.ends bq_across

* phase 1: each sampling capacitor and the output sampler at the end of tracking
xc1_ph1 0 c1_ph1 a1p_ph1 xph1.xsc1.b1p xph1.xsc1.a1n xph1.xsc1.b1n bq_across
xc4_ph1 0 c4_ph1 a4p_ph1 xph1.xsc1.b4p xph1.xsc1.a4n xph1.xsc1.b4n bq_across
xc3_ph1 0 c3_ph1 a3p_ph1 xph1.xsc2.b3p xph1.xsc2.a3n xph1.xsc2.b3n bq_across
xc6_ph1 0 c6_ph1 a6p_ph1 xph1.xsc2.b6p xph1.xsc2.a6n xph1.xsc2.b6n bq_across
xy_ph1 0 y_ph1 xph1.xadc.csp 0 xph1.xadc.csn 0 bq_across

* C4, C6 and the sampler all read the second integrator's output, so their noise is
* correlated. The pair sums give the covariances.
xc46_ph1 c4_ph1 c46_ph1 a6p_ph1 xph1.xsc2.b6p xph1.xsc2.a6n xph1.xsc2.b6n bq_across
xc4y_ph1 c4_ph1 c4y_ph1 xph1.xadc.csp 0 xph1.xadc.csn 0 bq_across
xc6y_ph1 c6_ph1 c6y_ph1 xph1.xadc.csp 0 xph1.xadc.csn 0 bq_across

* phase 2: charge left on each integrator's switched capacitors, over its integrating capacitor
xq1a_ph2 0 q1a_ph2 a1p_ph2 xph2.xsc1.b1p xph2.xsc1.a1n xph2.xsc1.b1n bq_across gain={c1_units/ca_units}
xq1_ph2 q1a_ph2 q1_ph2 a4p_ph2 xph2.xsc1.b4p xph2.xsc1.a4n xph2.xsc1.b4n bq_across gain={c4_units/ca_units}
xq2a_ph2 0 q2a_ph2 a3p_ph2 xph2.xsc2.b3p xph2.xsc2.a3n xph2.xsc2.b3n bq_across gain={c3_units/cb_units}
xq2_ph2 q2a_ph2 q2_ph2 a6p_ph2 xph2.xsc2.b6p xph2.xsc2.a6n xph2.xsc2.b6n bq_across gain={c6_units/cb_units}

.control
let temp_c = v(tempc)
let unit = @c.xph1.xsc1.xcap_1.c1[capacitance]
set temp_c = $&temp_c
let ca = ca_units*unit
let c1 = c1_units*unit
let c4 = c4_units*unit
let cb = cb_units*unit
let c3 = c3_units*unit
let c6 = c6_units*unit
echo "temp_c $&temp_c" > noise.txt
foreach name ca c1 c4 cb c3 c6
  let value = {$name}
  echo "{$name} $&value" >> noise.txt
end

* poly resistors must be noisy: the vcm divider against kT/C of its decoupling, taken at its
* nominal six 30 by 30 um units because the drawn bias's capacitors are renumbered
let cvcm = 10.8p + 30f
set cvcm = $&cvcm
noise v(xph1.vcm) v.xph1.vsig dec 50 1k 10g
let res_noise_ratio = onoise_total^2/(1.380649e-23*($temp_c + 273.15)/$cvcm)
echo "res_noise_ratio = $&res_noise_ratio"
if res_noise_ratio < 0.7
  echo "Error: the vcm divider makes less noise than kT/C, so the poly resistors are noiseless in .noise"
end
destroy all

* sampled variances, differential, integrated from 1 kHz to 10 GHz
foreach node c1 c3 c4 c6 y c46 c4y c6y
  noise v({$node}_ph1) v.xph1.vsig dec 50 1k 10g
  let variance = onoise_total^2
  echo "n{$node} $&variance" >> noise.txt
  destroy all
end
foreach int 1 2
  noise v(q{$int}_ph2) v.xph2.vsig dec 50 1k 10g
  let variance = onoise_total^2
  echo "q{$int} $&variance" >> noise.txt
  destroy all
end

* Flicker noise is slow, so it is not a white sample. Each ota's input-referred density is read
* at its summing node in phase 2, where the loop gain is high, and its 1/f part (density times
* frequency, V2) is taken from the band edges.
foreach int 1 2
  noise v(vgp{$int}_ph2, vgn{$int}_ph2) v.xph2.vsig dec 10 10k 1meg
  setplot previous
  let last = length(onoise_spectrum) - 1
  let density_low = onoise_spectrum[0]^2
  let density_mid = onoise_spectrum[10]^2
  let density_high = onoise_spectrum[last]^2
  let flicker = (density_low - density_high)/(1/frequency[0] - 1/frequency[last])
  let white = density_high - flicker/frequency[last]
  let mid_fit = white + flicker/frequency[10]
  echo "summing node $int density at 10 kHz, 100 kHz, 1 MHz: $&density_low $&density_mid $&density_high V2/Hz, fit at 100 kHz $&mid_fit"
  echo "f{$int} $&flicker" >> noise.txt
  destroy all
end
.endc
.end
