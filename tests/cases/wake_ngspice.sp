* Wake record written by ngspice itself, for the reader of benches/waveform.py
* The differential error decays with 10 us and the common-mode error with 15 us from
* 20 us on, so the differential one enters the 10 mV band last, at 20 + 10 ln(100) = 66.05 us.
ven en 0 pulse(0 1.8 10u 100n 100n 1 2)
vrst amp_rst 0 pwl(0 1.8 20u 1.8 20.1u 0)
vcm vcm 0 0.9
bdm dm 0 v = time < 20u ? 1.0 : exp(-(time - 20u) / 10u)
bcm cm 0 v = time < 20u ? 0.2 : 0.2 * exp(-(time - 20u) / 15u)
bp outp 0 v = v(vcm) + v(cm) + 0.5 * v(dm)
bn outn 0 v = v(vcm) + v(cm) - 0.5 * v(dm)
.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
tran 0.5u 240u 0 1u
wrdata wake_ngspice.dat v(en) v(amp_rst) v(outp) v(outn) v(vcm)
.endc
.end
