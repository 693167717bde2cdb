latch_noise: input noise of the sense amplifier from .noise, and kT/C of the lines (an estimate)

.param cline=44f cs=25f

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* half latch at the start of regeneration
* blb is held by the input source, which breaks the cross-coupling: the devices on bl
* form an inverter from blb to bl, and the devices on blb only load the source. The
* inductor holds bl at VHALF for the operating point and is open above 1 MHz.
xsa bl blb sae sae_b vdd vss sense_amp
vin blb 0 dc {vdd/2} ac 1
cline_bl bl 0 {cline + cs}
vhold hold 0 {vdd/2}
lhold hold bl 10
cprecharged spare 0 {cline}
rprecharged spare 0 1Meg

* switches on
vsae sae 0 {vdd}
vsaeb sae_b 0 0

* die temperature for kT
btemp temper_k 0 v=temper+273.15
rtemp temper_k 0 1Meg

.control
set num_threads=1
save bl blb temper_k @m.xsa.xn_bl.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xsa.xp_bl.msky130_fd_pr__pfet_01v8[gm]

op
let gm_n = @m.xsa.xn_bl.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gm_p = @m.xsa.xp_bl.msky130_fd_pr__pfet_01v8[gm]*1e6
let gm_sum = gm_n + gm_p
if gm_sum < 1e-3
  echo latch_noise: no transconductance at VHALF
  quit 1
end

* noise over the regeneration bandwidth
* A single pole with tau = C/(gm_n + gm_p) has a noise bandwidth of 1/(4 tau). Flicker noise
* below 1 MHz changes slower than a read and is counted with the offset.
let tau = @cline_bl[capacitance]/(gm_sum*1e-6)
let fnoise = 1/(4*tau)
let ktc = sqrt(2*1.380649e-23*v(temper_k)/@cprecharged[capacitance])

* each plot keeps its own vectors, so the scalars travel as variables
set gm_n_us = "$&gm_n"
set gm_p_us = "$&gm_p"
let tau_ps = tau*1e12
set tau_ps = "$&tau_ps"
let fnoise_mhz = fnoise*1e-6
set fnoise_mhz = "$&fnoise_mhz"
let ktc_uv = ktc*1e6
set ktc_uv = "$&ktc_uv"
set fnoise = "$&fnoise"

* a save list also drops the noise vectors
delete all
save all
* the integrated plot is the current one after noise
noise v(bl) vin dec 40 1e6 $fnoise
let half_uv = inoise_total*1e6
if length(half_uv) < 1
  echo latch_noise: no integrated noise
  quit 1
end
let latch_uv = sqrt(2)*half_uv
let total_uv = sqrt(latch_uv^2 + $ktc_uv^2)

echo gm_n_us = $gm_n_us
echo gm_p_us = $gm_p_us
echo tau_ps = $tau_ps
echo noise_bandwidth_mhz = $fnoise_mhz
echo latch_noise_uv = $&latch_uv
echo ktc_noise_uv = $ktc_uv
echo total_noise_uv = $&total_uv
.endc
.end
