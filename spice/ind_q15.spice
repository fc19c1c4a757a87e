* Lumped inductor or line section with Q = 15 at 60 GHz
.subckt ind_q15 p n l=100p rdc=0 srf=300g f0=60g q=15
.param w0 = {2*3.14159265*f0}
.param rser = {max(rdc, l*1e9*0.05)}
.param cpar = {1/((2*3.14159265*srf)**2 * l)}
.param zsq = {rser**2 + (w0*l)**2}
.param rpar = {1 / ((w0*l/zsq - w0*cpar)/q - rser/zsq)}

* metal loss, at least 0.05 ohm per nH
lcoil p mid {l}
rseries mid n {rser}

* substrate and skin loss lumped in parallel, sized so Q is exactly q at f0 with cwind in place
rloss p n {rpar}

* winding capacitance, places the self-resonance
cwind p n {cpar}
.ends ind_q15
