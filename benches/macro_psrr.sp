* epigap macro_psrr: the extracted macro, power-up, then a 100 kHz sine on VDD

* A transient, since a DC operating point of the flat macro can land in the replica's zero-current
* state. The sine starts after the hold, and both amplitudes are taken over eight whole periods.
.param cload=1e-11 code=4 fine=2 ripple=10m
.option reltol=1e-4

* Supply through 10 ohm, 10 us ramp from zero, sine from 200 us
vsup sup 0 pwl(0 0 10u {vdd})
vripple ripple sup sin(0 {ripple} 100k 200u)
rsup ripple vdd 10
.include benches/macro.inc

.control
save v(vref) v(vdd) v(xdut.xstartup_en)
tran 20n 300u 0 50n
linearize v(vref) v(vdd) v(xdut.xstartup_en)

* Fourier terms at 100 kHz from 220 to 300 us, on the 20 ns grid of linearize
let first = 11000
let last = 14999
let t = time[first,last]
let wave_vref = v(vref)[first,last]
let wave_vdd = v(vdd)[first,last]
let kick_enable = v(xdut.xstartup_en)[last]
let c = cos(2*pi*1e5*t)
let s = sin(2*pi*1e5*t)
let vref_amplitude = 2*sqrt(mean(wave_vref*c)^2 + mean(wave_vref*s)^2)
let vdd_amplitude = 2*sqrt(mean(wave_vdd*c)^2 + mean(wave_vdd*s)^2)
let vref_uv = vref_amplitude*1e6
let vdd_mv = vdd_amplitude*1e3
print kick_enable vref_uv vdd_mv
* Counts only in the running state, so it reads 0 dB while the kick is still on
let rejection_100k = 20*log10(vdd_amplitude/vref_amplitude) * (kick_enable lt 0.5)
print rejection_100k
.endc
.end
