load drift probe: proxy chain gain at ff_hot with the res_xhigh_po loads at their corner value, 12.5 % low and 14 % low

* ff_hot: ff devices, res and cap low, 85 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.temp 85

* the sheet resistance at 85 C on silicon, written after the models as a corner override would be.
* ngspice keeps the card's own value, which rsheet below shows.
.param sw_sky130_fd_pr__res_xhigh_po_rs=1462

.param drift=1

* one stage: pair, split tail with ideal sinks, loads, off ladder, wiring
.subckt stage inp inn outp outn vdd vss lad1 lad2 lad3 fingers=4 itail=17.5u rload=10.9k cj=1p cwire=15f
rloadp vdd outp {rload}
rloadn vdd outn {rload}
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 mult={fingers} m={fingers} ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 mult={fingers} m={fingers} ad=0.58 as=0.58 pd=4.58 ps=4.58
isinkp sp vss {itail}
isinkn sn vss {itail}
cj sp sn {cj}
cwirep outp vss {cwire}
cwiren outn vss {cwire}
xladder1 outp lad1 outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 m=1 ad=0.12 as=0.12 pd=1.0 ps=1.0
xladder2 outp lad2 outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=2 m=2 ad=0.12 as=0.12 pd=1.0 ps=1.0
xladder3 outp lad3 outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=4 m=4 ad=0.12 as=0.12 pd=1.0 ps=1.0
.ends

* five-stage chain at code 111, driven at the input gate
vdd vdd 0 1.2
vcode code 0 1.2
vbias bias 0 1.0
vin in bias dc 0 ac 1
x1 in bias o1p o1n vdd 0 code code code stage fingers=16 itail=55u rload={drift*3.5k}
x2 o1p o1n o2p o2n vdd 0 code code code stage fingers=4 itail=17.5u rload={drift*10.9k}
x3 o2p o2n o3p o3n vdd 0 code code code stage fingers=4 itail=17.5u rload={drift*10.9k}
x4 o3p o3n o4p o4n vdd 0 code code code stage fingers=4 itail=17.5u rload={drift*10.9k}
x5 o4p o4n o5p o5n vdd 0 code code code stage fingers=4 itail=22.5u rload={drift*8.3k}
cloadp o5p 0 50f
cloadn o5n 0 50f

* kit segment, an ideal resistor with the segment card's coefficients at res low, and the sheet parameter
vsegment segment 0 0.2
xsegment segment 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2
vcard card 0 0.2
rcard card 0 10k tc1=-2.32e-3 tc2=2.7e-6
vsheet sheet 0 0.2
rsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}

.control
set num_threads=1

* resistors against temperature
foreach celsius -40 27 85
  option temp=$celsius
  op
  let rsegment = 0.2/(-i(vsegment))
  let rcard = 0.2/(-i(vcard))
  let rsheet = 0.2/(-i(vsheet))
  print rsegment rcard rsheet
end

* stage 2 operating point
op
let gm_stage2 = @m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_stage2 = @m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_id_stage2 = gm_stage2/@m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
print gm_stage2 gds_stage2 gm_id_stage2

* gain at 315 MHz for each load factor
foreach factor 1 0.875 0.86
  alterparam drift=$factor
  reset
  ac lin 1 315meg 315meg
  let gain_stage1_db = db(v(o1p,o1n)/v(in,bias))
  let gain_stage2_db = db(v(o2p,o2n)/v(o1p,o1n))
  let gain_stage5_db = db(v(o5p,o5n)/v(o4p,o4n))
  let gain_chain_db = db(v(o5p,o5n)/v(in,bias))
  echo load factor $factor
  print gain_stage1_db gain_stage2_db gain_stage5_db gain_chain_db
end
.endc

.end
