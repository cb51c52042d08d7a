.subckt ico vdd vss ictl enable ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7
+ params: f0=5e9 kico=4e12 i0=1.25m vdiode=0.2 vbias=0.35 sharpness=4.7 start=0.0625
* DIODE INPUT
Binput ictl vss I={i0/(vbias-vdiode)}*(v(ictl)-vdiode)

* FREQUENCY IN GHZ
Bfrequency frequency vss V=max({f0}+{kico}*({i0/(vbias-vdiode)}*(v(ictl)-vdiode)-{i0}),0)/1e9*u(v(enable)-vdd/2)

* PHASE IN CYCLES
* The integrator is held at zero in the operating point, else the bleed resistor would set a huge start phase.
Bphase vss phase I=1m*v(frequency)*(time > 0 ? 1 : 0)
Cphase phase vss 1p
Rphase phase vss 1e15

* TAPS
* The start offset keeps every tap off mid-rail at time zero. A sharpness of 4.7 gives 15 ps edges at 5 GHz.
Bring0 drive0 vss V={vdd/2}*(1+tanh({sharpness}*sin(2*pi*(v(phase)+{start}))))
Bring1 drive1 vss V={vdd/2}*(1+tanh({sharpness}*sin(2*pi*(v(phase)+{start}-1/8))))
Bring2 drive2 vss V={vdd/2}*(1+tanh({sharpness}*sin(2*pi*(v(phase)+{start}-2/8))))
Bring3 drive3 vss V={vdd/2}*(1+tanh({sharpness}*sin(2*pi*(v(phase)+{start}-3/8))))
Bring4 drive4 vss V={vdd/2}*(1+tanh({sharpness}*sin(2*pi*(v(phase)+{start}-4/8))))
Bring5 drive5 vss V={vdd/2}*(1+tanh({sharpness}*sin(2*pi*(v(phase)+{start}-5/8))))
Bring6 drive6 vss V={vdd/2}*(1+tanh({sharpness}*sin(2*pi*(v(phase)+{start}-6/8))))
Bring7 drive7 vss V={vdd/2}*(1+tanh({sharpness}*sin(2*pi*(v(phase)+{start}-7/8))))

* OUTPUT RESISTANCE
* A ring tap is not stiff, and an ideal source into a transistor gate stalls the time step.
Rring0 drive0 ring0 200
Rring1 drive1 ring1 200
Rring2 drive2 ring2 200
Rring3 drive3 ring3 200
Rring4 drive4 ring4 200
Rring5 drive5 ring5 200
Rring6 drive6 ring6 200
Rring7 drive7 ring7 200
.ends
