* epigap noise: output noise density at 1 kHz from .noise

.include cells/epigap.spice
.param cload=0 code=4 fine=2
.option reltol=1e-4

vsup sup 0 dc {vdd} ac 1
rsup sup vdd 10
.include benches/macro.inc

.include benches/state.inc

.control
* Expanded netlist, so the post script finds every rppd by its model
listing e > listing.txt
op
let op_vref = v(vref)
let op_enable = v(xdut.xstartup.en)
let op_supply = -i(vsup)
print op_vref op_enable op_supply

* One point at 1 kHz, with every device's share listed
noise v(vref) vsup lin 1 1k 1k 1
setplot noise1
let density_1k = onoise_spectrum*1e9
print density_1k
print all > noise_parts.txt

* Density from 10 Hz to 10 MHz for the datasheet plot. The sweep leaves its integrated plot
* current, so step back once to its spectrum.
noise v(vref) vsup dec 10 10 10meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
.endc
.end
