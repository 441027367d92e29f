OTA1 noise in the integration phase
.param vdd=1.2 audio=1 vcmi=0.3 vcm=0.6 vrefp=0.9 vrefn=0.3 ibias=0.5u ibranch=0.95u
.param osr={64-32*audio} fband={2048+14336*audio}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ankora_ota1.spice

* KLU gives wrong .noise results, so keep the sparse solver
.options sparse

* supplies, references and bias sink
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
VAUDIO audio_flag 0 {audio}

* integration phase, branch setting from audio
VPHI1 phi1 0 0
VPHI1B phi1_b 0 {vdd}
VPHI2 phi2 0 {vdd}
VPHI2B phi2_b 0 0
VPD pd 0 0
VBR0 br0 0 {audio*vdd}
VBR1 br1 0 {audio*vdd}
VBR2 br2 0 {audio*vdd}

* Reset is held high so that vcmfb_pre gives the floating control node its
* steady-state DC level through a large inductor (see the loop-gain bench).
VRST rst 0 {vdd}
VREP rep_supply 0 {vdd}
XMREP rep rep rep_supply rep_supply sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of one pull-up
IREP rep 0 {ibranch}
BSERVO servo 0 V = v(rep) + 0.5*(v(outp)+v(outn)) - v(vcm)
LSERVO servo vcmfb_pre 1e15

* amplifier, input-referred through a source in series with inp
XOTA ota_inp sumn outp outn br0 br1 br2 phi1 phi1_b phi2 phi2_b rst vcm vcmfb_pre ibias pd vdd 0 ankora_ota1
VNIN ota_inp sump dc 0 ac 1

* feedback and DAC capacitors, and the wiring outside OTA1
* OTA1 carries its own routes. These stand for int1's summing-node and v1 wires and the
* DAC's top-plate bus, each as large as in those blocks.
XCIP sump outn cap_cmim w=36.5u l=36.5u
XCIN sumn outp cap_cmim w=36.5u l=36.5u
XDACP sump refp dac_half
XDACN sumn refn dac_half
XCWSP sump 0 cparasitic c=20f
XCWSN sumn 0 cparasitic c=20f
XCWOP outp 0 cparasitic c=30f
XCWON outn 0 cparasitic c=30f
XCWTP sump 0 cparasitic c=40f
XCWTN sumn 0 cparasitic c=40f

* summing nodes held at VCMI for DC only
BSUMP sumbp 0 V = {vcmi} + 0.5*(v(outn)-v(outp))
BSUMN sumbn 0 V = {vcmi} + 0.5*(v(outp)-v(outn))
LSUMP sumbp sump 1e15
LSUMN sumbn sumn 1e15

.subckt dac_half top bottom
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
.ends dac_half

.control
set num_threads=1
op
let osr = v(osr)
let fband = v(fband)
let audio = v(audio_flag)
noise v(outp,outn) vnin dec 40 1 1g
setplot noise1

* The OTA input noise adds to the modulator input with unity weight, since the
* DAC capacitor carries it into the integrator each cycle. The output noise is
* therefore referred back through the low-frequency noise gain, taken at 1 kHz.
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

* Split flicker (exactly 1/f in PSP) from the white floor with the two plateau
* points. Gate-leakage shot noise, integrated on the summing node, is 1/f^2 and
* would bias the split below about 100 Hz, so both points sit higher.
let flicker_k = (psd_low-psd_high)/(1/freq[at_low]-1/freq[at_high])
let white_psd = psd_high-flicker_k/freq[at_high]
let corner = flicker_k/white_psd
let thermal_share = freq/(freq+corner)
let thermal_psd = out_psd*thermal_share
let thermal_cumulative = integ(thermal_psd)
let thermal_out = thermal_cumulative[length(thermal_cumulative)-1]-thermal_cumulative[at_low]+white_psd*freq[at_low]

* Estimate, not a sampled-noise analysis: thermal noise input-referred over the
* closed-loop bandwidth, folded into the band by the OSR; flicker from 16 Hz to
* the band edge.
let noise_thermal_v2 = thermal_out/gain_low/op1.osr
let noise_flicker_v2 = flicker_k*ln(op1.fband/16)/gain_low
let flicker_corner_khz = corner/1e3
let input_white_nv = 1e9*sqrt(white_psd/gain_low)

* Compare with the noise budget of the mode, 70 C figures
let thermal_budget_pct = 100*noise_thermal_v2/(2.2e-10 + 4.2e-10*op1.audio)
let flicker_budget_pct = 100*noise_flicker_v2/(0.5e-10 - 0.2e-10*op1.audio)
print noise_thermal_v2 noise_flicker_v2 flicker_corner_khz input_white_nv thermal_budget_pct flicker_budget_pct
.endc
.end
