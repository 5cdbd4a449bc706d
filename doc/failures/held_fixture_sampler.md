# Held-phase benches loaded the output with the old sampler

When the transmission gates were widened for ss_cold, the transient fixture's output sampler went
from 2/4 um to 6/12 um gates, but the held-phase fixture of the loop and noise benches kept its own
copy of the sampler at 2/4 um. The loop margins and the noise estimate were therefore taken with a
lighter output load than the transient benches use.

Cause: two hand-typed copies of the same bench circuit. Fix: the sampler is one subcircuit,
bq_adcload in benches/adc_sampler.spice, that both fixtures instantiate. After the fix the noise
estimate at tt is 422 uV (425 uV before), from `signoff sim signoff/bluquad.toml noise --corner tt`.
