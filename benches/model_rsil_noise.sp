One rsil resistor in .noise at 70 C against 4kTR, a guard on the noise figures

.temp 70
ib 0 top dc 1n ac 1
xr top 0 0 rsil w=0.5u l=50u b=0

.control
set num_threads=1
option numdgt=10
op
ac lin 1 1k 1k
let resistance = mag(v(top))
noise v(top) ib lin 1 10k 10k
setplot noise1
let rsil_noise_ratio = onoise_spectrum^2/(4*1.380649e-23*343.15*ac1.resistance)
print rsil_noise_ratio
echo model deck done
quit
.endc
.end
