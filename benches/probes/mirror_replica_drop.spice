mirror replica probe: drop of mirror_m's always-on replica switch against a tail switch in use

* run from the project's root after make netlists; the section and .temp below give tt at 27 C,
* and the runs at ss and -40 C and at ff and 85 C change those two lines
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include build/xschem/primitives.spice

vsupply vdd 0 1.2
iin vdd in 10u
xmirror in out1 out2 vdd 0 mirror_m

* OUT1 as a tail sink in the amplifier: its ENCLK switch (twice the replica's width, gate at VDD)
* up to a pair source held at 0.2 V; OUT2 held at the level of IN as in the mirror testbench
vsource source 0 0.2
xswitch source vdd out1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=4
eheld held 0 in 0 1
vout2 held out2 0

.control
set num_threads=1
op
let replica_drop_v = v(in) - v(xmirror.dd)
let diode_vds_v = v(xmirror.dd)
let tail_drop_v = v(source) - v(out1)
let sink_vds_v = v(out1)
let sink_ua = 1e6 * i(vsource)
let held_ua = -1e6 * i(vout2)
print replica_drop_v diode_vds_v tail_drop_v sink_vds_v sink_ua held_ua
.endc
.end
