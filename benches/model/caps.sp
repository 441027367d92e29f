Ankora model, DAC unit and integrating capacitors by AC current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* Supplies and references, REFP carries the test signal
VDD vdd 0 {vdd}
VSS vss 0 0
VREFP refp 0 dc 0.9 ac 1
VREFN refn 0 dc 0.3
VVCMI vcmi 0 0.3
VVCM vcm 0 0.6
VINP inp 0 0.6
VINN inn 0 0.6

* DAC held in phi2d, top plates on sources that read the charge
VPHI1 phi1 0 0
VPHI1E phi1e 0 0
VPHI2D phi2d 0 {vdd}
VTOPP topp 0 0.3
VTOPN topn 0 0.3
VSEL0 sel0 0 0
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VSEL4 sel4 0 0
VSEL5 sel5 0 0
VSEL6 sel6 0 0
VSEL7 sel7 0 0
VSEL8 sel8 0 0
VSEL9 sel9 0 0
VSEL10 sel10 0 0
VSEL11 sel11 0 0
VSEL12 sel12 0 0
VSEL13 sel13 0 0
VSEL14 sel14 0 0
XDAC inp inn refp refn vcmi topp topn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 phi1 phi1e phi2d vdd vss ankora_dac

* First integrator with its switches open, v1 carries the test signal
VV1P v1p 0 dc 0.6 ac 1
VV1N v1n 0 dc 0.6 ac 1
VSUMP sump 0 0.3
VSUMN sumn 0 0.3
VPHI2 phi2 0 0
VRST rst 0 0
XINT1 itopp itopn sump sumn v1p v1n vcmi vcm phi2 rst vdd vss ankora_int1
VITOPP itopp 0 0.3
VITOPN itopn 0 0.3

.control
set num_threads=1
op
let supply = v(vdd)
set select_volts = "$&supply"

* Every unit deselected: the p sides read REFN, the n sides REFP
ac lin 1 1meg 1meg
let idle_p = mag(i(vtopp))/(2*pi*1e6)
let all_n = mag(i(vtopn))/(2*pi*1e6)
let ci1_p = mag(i(vsump))/(2*pi*1e6)
let ci1_n = mag(i(vsumn))/(2*pi*1e6)
print idle_p all_n ci1_p ci1_n

* Select one unit at a time: its p side and every other unit's n side read REFP
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vsel$unit dc=$select_volts
  ac lin 1 1meg 1meg
  let unit_p$unit = mag(i(vtopp))/(2*pi*1e6)
  let others_n$unit = mag(i(vtopn))/(2*pi*1e6)
  print unit_p$unit others_n$unit
  alter vsel$unit dc=0
end
.endc
.end
