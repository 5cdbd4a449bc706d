* supplies through 1 ohm
vsupa supa 0 {vdd}
vsupd supd 0 {vdd}
rsupa supa vdda 1
rsupd supd vddd 1
.include benches/filter_ports.spice
