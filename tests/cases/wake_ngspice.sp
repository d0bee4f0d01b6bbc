* Wake record written by ngspice itself, for the reader of benches/waveform.py
* The common-mode error decays with 5 us from 12 us on and enters the 10 mV band at
* 12 + 5 ln(20) = 26.98 us, 14.93 us after bias_en rises and 3.27 cycles of the 4 us clock
* before cm_rst falls at 40.05 us. The differential error decays with 10 us from 20 us on, so
* it enters the band last, at 20 + 10 ln(100) = 66.05 us.
ven en 0 pulse(0 1.8 10u 100n 100n 1 2)
vrst amp_rst 0 pwl(0 1.8 20u 1.8 20.1u 0)
vbias bias_en 0 pwl(0 0 12u 0 12.1u 1.8)
vcmr cm_rst 0 pwl(0 1.8 40u 1.8 40.1u 0)
vclk clk 0 pulse(0 1.8 1u 2u 2u 0 4u)
vcm vcm 0 0.9
bdm dm 0 v = time < 20u ? 1.0 : exp(-(time - 20u) / 10u)
bcm cm 0 v = time < 12u ? 0.2 : 0.2 * exp(-(time - 12u) / 5u)
bp outp 0 v = v(vcm) + v(cm) + 0.5 * v(dm)
bn outn 0 v = v(vcm) + v(cm) - 0.5 * v(dm)
.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
tran 0.5u 240u 0 1u
wrdata wake_ngspice.dat v(en) v(amp_rst) v(outp) v(outn) v(vcm) v(bias_en) v(cm_rst) v(clk)
.endc
.end
