latch_noise: input noise of the isolated sense latch from .noise, and kT/C of its node at the cut (an estimate)

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* half latch just after the cut
* iso is low, so the lines only load the off isolation devices. slb is held by the input
* source, which breaks the cross-coupling: the devices on sl form an inverter from slb to
* sl, and the devices on slb only load the source. The inductor holds sl at VHALF for the
* operating point and is open above 1 MHz.
xsa bl blb sl slb iso sae sae_b pend vdd vss sense_amp
vin slb 0 dc {vdd/2} ac 1
vhold hold 0 {vdd/2}
lhold hold sl 10
vline line 0 {vdd/2}
rline_bl line bl 1k
rline_blb line blb 1k
cline_bl bl 0 56f
cline_blb blb 0 56f
viso iso 0 0

* output latch receivers as load, and pend with the control's pull-up on
xout sl slb vss q dout vdd vss out_latch
cq q 0 5f
cdout dout 0 5f
xpull pend sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cpend pend 0 10f

* switches on
vsae sae 0 {vdd}
vsaeb sae_b 0 0

* test current into sl for the node capacitance, off in the noise run
iprobe 0 sl dc 0 ac 0

* die temperature for kT
btemp temper_k 0 v=temper+273.15
rtemp temper_k 0 1Meg

.control
set num_threads=1
save sl slb temper_k @m.xsa.xn_sl.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xsa.xp_sl.msky130_fd_pr__pfet_01v8_lvt[gm]

op
let gm_n = @m.xsa.xn_sl.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gm_p = @m.xsa.xp_sl.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let gm_sum = gm_n + gm_p
if gm_sum < 1e-3
  echo latch_noise: no transconductance at VHALF
  quit 1
end
let kelvin = v(temper_k)
set gm_n_us = "$&gm_n"
set gm_p_us = "$&gm_p"
set gm_us = "$&gm_sum"
set kelvin = "$&kelvin"

* node capacitance from the admittance at sl
* With slb held, a test current into sl sees the output conductance and the node's
* capacitance. Its imaginary part at 1 GHz, well above the pole, gives C.
alter vin ac = 0
alter iprobe ac = 1
ac lin 1 1e9 1e9
let admittance = 1/v(sl)
let cnode = imag(admittance)/(2*pi*1e9)
if cnode < 1e-15
  echo latch_noise: no node capacitance
  quit 1
end
let cnode_ff = cnode*1e15
set cnode_ff = "$&cnode_ff"
set cnode = "$&cnode"

* noise over the regeneration bandwidth
* A single pole with tau = C/(gm_n + gm_p) has a noise bandwidth of 1/(4 tau). Flicker noise
* below 1 MHz changes slower than a read and is counted with the offset.
let tau = $cnode/($gm_us*1e-6)
let fnoise = 1/(4*tau)
let ktc = sqrt(2*1.380649e-23*$kelvin/$cnode)
let tau_ps = tau*1e12
set tau_ps = "$&tau_ps"
let fnoise_mhz = fnoise*1e-6
set fnoise_mhz = "$&fnoise_mhz"
let ktc_uv = ktc*1e6
set ktc_uv = "$&ktc_uv"
set fnoise = "$&fnoise"

* a save list also drops the noise vectors
alter iprobe ac = 0
alter vin ac = 1
delete all
save all
* the integrated plot is the current one after noise
noise v(sl) vin dec 40 1e6 $fnoise
let half_uv = inoise_total*1e6
if length(half_uv) < 1
  echo latch_noise: no integrated noise
  quit 1
end
let latch_uv = sqrt(2)*half_uv
let total_uv = sqrt(latch_uv^2 + $ktc_uv^2)

echo gm_n_us = $gm_n_us
echo gm_p_us = $gm_p_us
echo gm_us = $gm_us
echo node_ff = $cnode_ff
echo tau_ps = $tau_ps
echo noise_bandwidth_mhz = $fnoise_mhz
echo latch_noise_uv = $&latch_uv
echo ktc_noise_uv = $ktc_uv
echo total_noise_uv = $&total_uv
.endc
.end
