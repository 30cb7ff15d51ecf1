Comparator first-stage noise at 70 C, input-referred, for the model

* Noise is sized at 70 C in every corner. The first stage integrates during
* its decision, which .noise cannot follow, so the stage is held in its
* evaluating state with its outputs at 0.75 VDD, halfway down to the second
* stage's threshold, through 1e12 H chokes that are open above 1 Hz. The
* script weights this spectrum with the integration window.
.temp 70

vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vclr clr 0 0

vcm cm 0 0.55
vin inp_source cm dc 0 ac 0.5
ein inn_source cm inp_source cm -1
rinp inp_source inp 1k
rinn inn_source inn 1k

xdut inp inn clk clr d db vdd 0 reslume_comparator
xcd d 0 cap_cmim w=4.4u l=4.4u
xcdb db 0 cap_cmim w=4.4u l=4.4u

bhold hold_source 0 v = 0.75*v(vdd)
lholdn hold_source xdut.dn 1e12
lholdp hold_source xdut.dp 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let dn = v(xdut.dn)
let dp = v(xdut.dp)
print dn dp

ac dec 10 1k 10g
let transfer = mag(v(xdut.dn)-v(xdut.dp))
noise v(xdut.dn,xdut.dp) vin dec 10 1k 10g
setplot noise1
let transfer = ac1.transfer
wrdata model_comparator_noise.txt onoise_spectrum transfer
echo model deck done
quit
.endc
.end
