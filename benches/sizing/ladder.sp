rf_vga sizing check: ladder_m's segments at code 000 on the kit's models, against the extracted figure of P2-6

* the runner sets the common mode (common_mode) of the corner at which the extracted ladder was read
vsupply vdd 0 {vdd}
vhigh pa 0 {common_mode+5m}
vlow pb 0 {common_mode-5m}
x1 pa 0 pb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 mult=1 m=1 ad={0.29*0.42} as={0.29*0.42} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
x2 pa 0 pb vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.5 nf=1 mult=1 m=1 ad={0.29*0.45} as={0.29*0.45} pd={2*(0.45+0.29)} ps={2*(0.45+0.29)}
x3 pa 0 pb vdd sky130_fd_pr__pfet_01v8_lvt w=0.48 l=0.5 nf=1 mult=1 m=1 ad={0.29*0.48} as={0.29*0.48} pd={2*(0.48+0.29)} ps={2*(0.48+0.29)}

.control
op
let ladder_ohm = 0.01/(-i(vhigh))
print ladder_ohm
.endc

.end
