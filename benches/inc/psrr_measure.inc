* psrr_measure.inc: the 10 kHz ripple's share in the differential and common-mode outputs, from a transient
* (needs the nodes VDDA, OUTP, OUTN; the ripple starts at 10 us and is read over two whole periods, 10 to 210 us)
.control
* whole periods of the ripple on a uniform grid; each trace's 10 kHz part from its time derivative, whose
* projections on sin and cos drop a constant slope exactly (a linear drift of the held outputs reads zero)
linearize VDDA OUTP OUTN
let w = (time ge 10e-6)*(time lt 210e-6)
let ph = 2*pi*1e4*(time - 10e-6)
let ds = deriv(v(vdda))
let dd = deriv(v(outp) - v(outn))
let dc = deriv(v(outp) + v(outn))/2
let a_s = sqrt(mean(w*ds*sin(ph))^2 + mean(w*ds*cos(ph))^2)
let a_d = sqrt(mean(w*dd*sin(ph))^2 + mean(w*dd*cos(ph))^2)
let a_c = sqrt(mean(w*dc*sin(ph))^2 + mean(w*dc*cos(ph))^2)
let psrr_db = 20*log10(a_s/a_d)
let psrr_cm_db = 20*log10(a_s/a_c)
echo "psrr_db = $&psrr_db"
echo "psrr_cm_db = $&psrr_cm_db"
.endc
