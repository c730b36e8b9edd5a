* ota1 input-referred noise in unity feedback, with an in-band estimate for the clocked integrator
.param ibias=10u
.csparam cs_osr=128
.csparam cs_fs=2.048e6
.csparam cs_cs=3e-12
.csparam cs_signal=0.125

Vavdd avdd 0 {vdd}
Vavss avss 0 0
Iibias 0 ibias {ibias}
Ribias ibias 0 10meg
Cibias ibias 0 1p
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 100

* clocks frozen in phase 2
Vp1 p1_source 0 0
Rp1 p1_source p1 50
Vp1b p1b_source 0 {vdd}
Rp1b p1b_source p1b 50
Vp2 p2_source 0 {vdd}
Rp2 p2_source p2 50
Vp2b p2b_source 0 0
Rp2b p2b_source p2b 50

* unity feedback with the noise input in series with one input
xbias ibias vbp vbcp vbn vbcn avdd avss bias
xota in1 outp outp outn vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss ota1
Vinj in1 outn dc 0 ac 1

* dc equivalent of the refresh branch, as in ota1_ac
Btie cm_tie 0 v=v(vbn)+0.5*(v(outp)+v(outn))-v(vcm)
Ltie cm_tie xota.cmc 1t

* a second ota1 in the phase-2 network of integrator 1 (Cs 3 pF, Ci 6 pF a side), for the
* closed-loop bandwidth that the sampled thermal noise sees
xotb in2 sumb_p outb_p outb_n vcm vbp vbcp vbn vbcn p1 p1b p2 p2b avdd avss ota1
Csp sumb_p vcm 3p
Csm sumb_m vcm 3p
Cip sumb_p outb_p 6p
Cim sumb_m outb_n 6p
Cwsp sumb_p 0 15f
Cwsm sumb_m 0 15f
Cwop outb_p 0 45f
Cwon outb_n 0 45f
Lsump sumb_p outb_p 1t
Lsumm sumb_m outb_n 1t
Btieb cm_tieb 0 v=v(vbn)+0.5*(v(outb_p)+v(outb_n))-v(vcm)
Ltieb cm_tieb xotb.cmc 1t
Vtest in2 sumb_m dc 0 ac 0

.nodeset v(outb_p)=1.5 v(outb_n)=1.5 v(sumb_p)=1.5 v(sumb_m)=1.5 v(xotb.cmc)=0.8

* the extracted ota1 has no single input device to read gm from, so gm comes from a 1 Hz run
* with each fold node held at ac ground by 1 F
Cshortp xota.foldp 0 1e-21
Cshortn xota.foldn 0 1e-21

* circuit temperature, for kT
Btemp temp_node 0 v=temper

.nodeset v(outp)=1.5 v(outn)=1.5 v(xota.tail)=2.3
+ v(xota.foldp)=0.35 v(xota.foldn)=0.35 v(xota.srcp)=2.7 v(xota.srcn)=2.7
+ v(xota.cmc)=0.8 v(xota.reftp)=0.8 v(xota.reftn)=0.8 v(xota.refbp)=1.5 v(xota.refbn)=1.5

.control
op
let out_cm_err_mv = 1000*abs(0.5*(v(outp)+v(outn))-v(vcm))
let tkelvin = v(temp_node)+273.15
print out_cm_err_mv tkelvin
set tkelvin = $&tkelvin

* input device gm: inp drives foldn, and the pair shares its source and well at tail, so the
* fold node takes j 2 pi C v(foldn) = gm (v(tail) - v(inp))
alter cshortp = 1
alter cshortn = 1
ac lin 1 1 1
let gm_in = 2*pi*imag(v(xota.foldn)/(v(in1)-v(xota.tail)))
print gm_in
set gm_in = $&gm_in
alter cshortp = 1e-21
alter cshortn = 1e-21

* closed-loop bandwidth of the phase-2 loop; the noise bandwidth is pi/2 times the -3 dB
* frequency, because the summing nodes follow the input source through the gate capacitance
* far above it, and an integral up to 10 GHz would count that floor
alter @vtest[acmag] = 1
ac dec 50 1 10g
let hx = mag(v(sumb_p)-v(sumb_m))
let h2 = (hx/hx[0])^2
meas ac f3db when h2=0.5 fall=1
let enbw = pi/2*f3db
let enbw_mhz = enbw/1e6
print enbw_mhz
set enbw = $&enbw
alter @vtest[acmag] = 0

* input-referred density from 1 Hz to 100 MHz, 50 points a decade
noise v(outp,outn) vinj dec 50 1 100meg
setplot previous
let density_1k_nv = 1e9*inoise_spectrum[150]
let dens_100k_nv = 1e9*inoise_spectrum[250]
let white_nv = 1e9*inoise_spectrum[300]
let dens_10m_nv = 1e9*inoise_spectrum[350]
print density_1k_nv dens_100k_nv white_nv dens_10m_nv
set white_nv = $&white_nv

* in band
noise v(outp,outn) vinj dec 100 31.25 8k
let inband_uv = 1e6*inoise_total
print inband_uv
set inband_uv = $&inband_uv

* estimate for the clocked integrator
let boltzmann = 1.380649e-23
let white = ($white_nv*1e-9)^2
let p_ktc = 4*boltzmann*$tkelvin/(cs_cs*cs_osr)
let p_thermal = white*$enbw/cs_osr
let p_flicker = ($inband_uv*1e-6)^2-white*(8e3-31.25)
let noise_snr_db = 10*log10(cs_signal/(p_ktc+p_thermal+p_flicker))
let thermal_ratio = white/(2*4*boltzmann*$tkelvin*(2/3)/$gm_in)
print p_ktc p_thermal p_flicker noise_snr_db thermal_ratio
.endc
.end
