* sf_buffer alone, differential gain into 200 fF per side
* ==============================================================================
* buffer_ac.sp  follower gain with inputs at the core's output level
* ==============================================================================

VDD     vdd     0       {vdd}
VEN     en      0       {vdd}

* follower bias behind 10.4 kohm of rppd, as the bias block's output
VBSF    bsf_s   0       {vbsf}
XRBSF   bsf_s   vbsf    0   rppd w=0.5e-6 l=20e-6 m=1 b=0

* differential drive around the core's output level
VLP     lp      0       dc {vlp} ac 0.5
VLN     ln      0       dc {vlp} ac 0.5 180

Xdut    lp ln outp outn vbsf en vdd 0 sf_buffer

* mixer input
CLP     outp    0       200f
CLN     outn    0       200f

.control
set num_threads=1
save outp outn
ac lin 100 1e9 10e9
let gain = db(v(outp)-v(outn))
meas ac gain_min_db min gain from=3.5e9 to=7e9
meas ac gain_5g_db  find gain at=5e9
.endc
.end
