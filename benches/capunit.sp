capunit: the MIM unit capacitor at the corner, for the model's kT/C
* Design bench (no locked row; the model bench runs it through sdm/blockruns.py). One unit as the
* integrators use it, cap_mim_m3_1 3.4 x 3.4 um, driven by 1 V at 1 MHz across its plates:
* cu_ff = Im(I) / (2 pi f V). The model multiplies it by each capacitor's unit count in the
* netlists (int1_caps, int2_caps).
v1 a 0 dc 0 ac 1
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
.control
ac lin 1 1meg 1meg
let cu_ff = imag(-i(v1))/(2*pi*1e6)*1e15
echo "cu_ff = $&cu_ff"
.endc
.end
