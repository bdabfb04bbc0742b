low-gain code settling probe: ladder segment on-resistance and stage gain against a 1 % tail error at ss_cold, codes 111 to 000

* ss_cold: ss devices, res and cap high, -40 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40

* 20.6 kohm drops 0.36 V at 17.5 uA, so the outputs sit at 0.84 V
.param common_mode=0.84
.param load=20.6k
.param tail=1
.param segments_on=0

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

* segments switch on smallest first: 011 one, 001 two, 000 all three
vdd vdd 0 1.2
vsegment1 lad1 0 {segments_on >= 1 ? 0 : 1.2}
vsegment2 lad2 0 {segments_on >= 2 ? 0 : 1.2}
vsegment3 lad3 0 {segments_on >= 3 ? 0 : 1.2}

* stage under test, driven at the previous stage's common mode and loaded by the next stage
vgatecm gatecm 0 {common_mode}
vgatep gp gatecm dc 0 ac 0.5
vgaten gn gatecm dc 0 ac -0.5
xtest gp gn op on vdd 0 lad1 lad2 lad3 stage fingers=4 itail={tail*17.5u} rload={load}
xnext op on np nn vdd 0 lad1 lad2 lad3 stage fingers=4 itail=17.5u rload={load}

* one segment alone, 1 mV across it, n-well at VDD
vsource ssource 0 {common_mode + 0.5m}
vdrain sdrain 0 {common_mode - 0.5m}
xsegment sdrain 0 ssource vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 mult=1 m=1

.control
set num_threads=1

* segment on-resistance at 0.84 V and 3.6 mV above
foreach level 0.84 0.8436
  alterparam common_mode=$level
  reset
  op
  let segment_ohm = 1m/i(vdrain)
  let segment_vth = @m.xsegment.msky130_fd_pr__pfet_01v8_lvt[vth]
  echo common mode $level
  print segment_ohm segment_vth
end
alterparam common_mode=0.84
reset

* stage gain at 315 MHz, tail nominal and 1 % low; 16.6 kohm is res high without the cold drift
foreach resistance 20.6k 16.6k
  alterparam load=$resistance
  foreach on 0 1 2 3
    alterparam segments_on=$on
    alterparam tail=1
    reset
    echo load $resistance segments on $on
    op
    let output_cm = v(op)
    print output_cm
    ac lin 1 315meg 315meg
    let gain_db = db(v(op,on))
    print gain_db
    set nominal_gain = "$&gain_db"
    alterparam tail=0.99
    reset
    ac lin 1 315meg 315meg
    let change_db = db(v(op,on)) - $nominal_gain
    print change_db
    destroy all
  end
end
.endc

.end
