Ankora model, OTA1 gain and noise in the integration phase
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param audio=1 vcmi=0.3 vcm=0.6 vrefp=0.9 vrefn=0.3 ibias=0.5u ibranch=0.95u
.param osr={64-32*audio} fband={2048+14336*audio}

* KLU gives wrong .noise results, so keep the sparse solver
.options sparse

* Supplies, references and bias sink
VDD vdd 0 {vdd}
VCM vcm_source 0 {vcm}
RVCM vcm_source vcm 100
VREFP refp_source 0 {vrefp}
RREFP refp_source refp 100
VREFN refn_source 0 {vrefn}
RREFN refn_source refn 100
IBIAS ibias 0 {ibias}
VOSR osr 0 {osr}
VFBAND fband 0 {fband}

* Integration phase, branches from the mode
VPHI1 phi1 0 0
VPHI1B phi1_b 0 {vdd}
VPHI2 phi2 0 {vdd}
VPHI2B phi2_b 0 0
VPD pd 0 0
VBR0 br0 0 {audio*vdd}
VBR1 br1 0 {audio*vdd}
VBR2 br2 0 {audio*vdd}

* Control node at its steady state through a large inductor, as in the OTA1 loop-gain bench
VRST rst 0 {vdd}
VREP rep_supply 0 {vdd}
XMREP rep rep rep_supply rep_supply sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
IREP rep 0 {ibranch}
BSERVO servo 0 V = v(rep) + 0.5*(v(outp)+v(outn)) - v(vcm)
LSERVO servo vcmfb_pre 1e15

* Amplifier, input-referred through a source in series with inp
XOTA ota_inp sumn outp outn br0 br1 br2 phi1 phi1_b phi2 phi2_b rst vcm vcmfb_pre ibias pd vdd 0 ankora_ota1
VNIN ota_inp sump dc 0 ac 1

* Integrating and DAC capacitors, and the wires outside OTA1
XCIP sump outn cap_cmim w=36.5u l=36.5u
XCIN sumn outp cap_cmim w=36.5u l=36.5u
XDACP sump refp model_dac_half
XDACN sumn refn model_dac_half
XCWSP sump 0 cparasitic c=20f
XCWSN sumn 0 cparasitic c=20f
XCWOP outp 0 cparasitic c=30f
XCWON outn 0 cparasitic c=30f
XCWTP sump 0 cparasitic c=40f
XCWTN sumn 0 cparasitic c=40f

* Summing nodes held at VCMI for DC only
BSUMP sumbp 0 V = {vcmi} + 0.5*(v(outn)-v(outp))
BSUMN sumbn 0 V = {vcmi} + 0.5*(v(outp)-v(outn))
LSUMP sumbp sump 1e15
LSUMN sumbn sumn 1e15

.subckt model_dac_half top bottom
XC1 top bottom cap_cmim w=9.4u l=9.4u
XC2 top bottom cap_cmim w=9.4u l=9.4u
XC3 top bottom cap_cmim w=9.4u l=9.4u
XC4 top bottom cap_cmim w=9.4u l=9.4u
XC5 top bottom cap_cmim w=9.4u l=9.4u
XC6 top bottom cap_cmim w=9.4u l=9.4u
XC7 top bottom cap_cmim w=9.4u l=9.4u
XC8 top bottom cap_cmim w=9.4u l=9.4u
XC9 top bottom cap_cmim w=9.4u l=9.4u
XC10 top bottom cap_cmim w=9.4u l=9.4u
XC11 top bottom cap_cmim w=9.4u l=9.4u
XC12 top bottom cap_cmim w=9.4u l=9.4u
XC13 top bottom cap_cmim w=9.4u l=9.4u
XC14 top bottom cap_cmim w=9.4u l=9.4u
XC15 top bottom cap_cmim w=9.4u l=9.4u
.ends model_dac_half

.control
set num_threads=1
op
let osr = v(osr)
let fband = v(fband)

* Open-loop gain at 10 Hz, from the closed loop's own input difference
ac lin 1 10 10
let dc_gain_db = db(mag((v(outp)-v(outn))/(v(ota_inp)-v(sumn))))

* Noise at the output, referred to the input through the gain at 1 kHz
noise v(outp,outn) vnin dec 40 1 1g
setplot noise1
let freq = real(frequency)
let out_psd = onoise_spectrum^2
let gain_sq = out_psd/(inoise_spectrum^2)
let at_low = 120
let at_high = 192
if abs(freq[at_low]/1e3-1) > 0.01 or abs(freq[at_high]/63.0957e3-1) > 0.01
  echo "error: noise sweep points moved"
  quit 1
end
let psd_low = out_psd[at_low]
let psd_high = out_psd[at_high]
let gain_low = gain_sq[at_low]

* Split flicker from the white floor with two plateau points, as ota1_noise does
let flicker_k = (psd_low-psd_high)/(1/freq[at_low]-1/freq[at_high])
let white_psd = psd_high-flicker_k/freq[at_high]
let corner = flicker_k/white_psd
let thermal_share = freq/(freq+corner)
let thermal_psd = out_psd*thermal_share
let thermal_cumulative = integ(thermal_psd)
let thermal_out = thermal_cumulative[length(thermal_cumulative)-1]-thermal_cumulative[at_low]+white_psd*freq[at_low]

* Estimates: thermal over the closed-loop bandwidth folded by the OSR, flicker from 16 Hz to the band edge
let noise_thermal_v2 = thermal_out/gain_low/op1.osr
let noise_flicker_v2 = flicker_k*ln(op1.fband/16)/gain_low
let dc_gain_db = ac1.dc_gain_db
print dc_gain_db noise_thermal_v2 noise_flicker_v2
.endc
.end
