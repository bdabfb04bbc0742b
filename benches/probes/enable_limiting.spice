enable limiting probe: compression of the proxy chain at ff_cold for the enable bench's -50 dBm, and how much of a tail error reaches its envelope

* ff_cold: ff devices, res and cap high, -40 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40

* loads follow the res corner (sheet 2300 or 1700 against 2000 ohm), tails scale together
.param resfactor=1.15
.param tail=1
.param source_amp=1m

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

* five-stage chain at code 111; 1 mV peak at the input gate is -50 dBm available
vdd vdd 0 1.2
vcode code 0 1.2
vbias bias 0 1.0
vin in bias dc 0 ac 1 sin(0 {source_amp} 315meg)
x1 in bias o1p o1n vdd 0 code code code stage fingers=16 itail={tail*55u} rload={resfactor*4.12k}
x2 o1p o1n o2p o2n vdd 0 code code code stage fingers=4 itail={tail*17.5u} rload={resfactor*12.8k}
x3 o2p o2n o3p o3n vdd 0 code code code stage fingers=4 itail={tail*17.5u} rload={resfactor*12.8k}
x4 o3p o3n o4p o4n vdd 0 code code code stage fingers=4 itail={tail*17.5u} rload={resfactor*12.8k}
x5 o4p o4n o5p o5n vdd 0 code code code stage fingers=4 itail={tail*22.5u} rload={resfactor*9.76k}
cloadp o5p 0 50f
cloadn o5n 0 50f

* stage 5 alone, 100 mV peak across its gates
vgatecm gatecm 0 0.94
vgatep gp gatecm dc 0 ac 0.5 sin(0 50m 315meg)
vgaten gn gatecm dc 0 ac -0.5 sin(0 -50m 315meg)
xalone gp gn s5p s5n vdd 0 code code code stage fingers=4 itail=22.5u rload={resfactor*9.76k}
calonep s5p 0 50f
calonen s5n 0 50f

* one stage-2 device at 17.5 uA for gm/ID
vdevs devs 0 0.4
vdevd devd 0 1.0
vdevg devg 0 1.0
xdevice devd devg devs 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 mult=4 m=4

.control
set num_threads=1
let carrier = 315e6
let window_start = 19.5/carrier
let window_stop = 31.5/carrier

* gm/ID at the same current, cold and hot
foreach celsius -40 85
  option temp=$celsius
  dc vdevg 0.5 1.3 0.5m
  let drain_current = -i(vdevd)
  let gm_id = deriv(drain_current)/drain_current
  meas dc gm_id_17u5 find gm_id when drain_current=17.5u
end

* small-signal gain, ff_hot against ff_cold
alterparam resfactor=0.85
reset
option temp=85
ac lin 1 315meg 315meg
let gain_stage2_hot_db = db(v(o2p,o2n)/v(o1p,o1n))
let gain_chain_hot_db = db(v(o5p,o5n)/v(in,bias))
print gain_stage2_hot_db gain_chain_hot_db
alterparam resfactor=1.15
reset
ac lin 1 315meg 315meg
let gain_stage2_cold_db = db(v(o2p,o2n)/v(o1p,o1n))
let gain_stage5_cold_db = db(v(o5p,o5n)/v(o4p,o4n))
let gain_chain_cold_db = db(v(o5p,o5n)/v(in,bias))
let gain_alone_db = db(v(s5p,s5n))
print gain_stage2_cold_db gain_stage5_cold_db gain_chain_cold_db gain_alone_db

* fundamental over 12 whole periods after the tails' capacitors settle
foreach level 1m 56u
  foreach current 1 0.94
    alterparam source_amp=$level
    alterparam tail=$current
    reset
    ac lin 1 315meg 315meg
    echo source $level tail $current
    let small_signal_db = db(v(o5p,o5n)/v(in,bias))
    print small_signal_db
    tran 10p 100n 0 10p
    let phase = 2*pi*carrier*time
    foreach node o4 o5 s5
      let sine_part = v({$node}p,{$node}n)*sin(phase)
      let cosine_part = v({$node}p,{$node}n)*cos(phase)
      meas tran sine_integral integ sine_part from=$&window_start to=$&window_stop
      meas tran cosine_integral integ cosine_part from=$&window_start to=$&window_stop
      let amplitude_{$node} = 2*sqrt(sine_integral^2 + cosine_integral^2)/(window_stop - window_start)
    end
    let large_signal_db = db(amplitude_o5/$level)
    let gain_alone_100mv_db = db(amplitude_s5/100m)
    print large_signal_db amplitude_o4 gain_alone_100mv_db
  end
end
.endc

.end
