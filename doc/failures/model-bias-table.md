# Model error from a bias block point at the supply

**Seen.** The first model runs agreed with the extracted core within 0.35 mV at tt and ff_hot,
but at ss_cold the error at code 7 grew from 0.19 mV at 60 C to -0.66 mV at 125 C, while every
other code stayed within 0.3 mV. The circuit's curve was smooth; the model's turned down.

**Cause.** The bias block was swept with VREF forced at 1.00, 1.04 and 1.08 V and at the supply,
where the output has no headroom and I0 is near zero. The model interpolated I0 between 1.08 V
and the supply point, so above 1.08 V the mirror looked as if it had an output conductance of
about 9 uA/V. Only code 7 at ss_cold takes VREF above 1.08 V (1.087 V at 125 C).

**Fix.** The bias block sweeps VREF from 0.94 to 1.14 V in 40 mV steps and has no point at the
supply, and the canceller's B from 0.35 to 0.95 V. The model refuses an operating point outside a
block's sweep instead of extrapolating. The ss_cold error at code 7 is within the other codes'
since (0.306 mV at most). In the same change I0, Icancel, Ron and the rppd unit became parabolas
through their points in place of straight lines between them.
