* Behavioural shaper for BLH benches
*
* The input node IN is held at 1.2 V. Current drawn out of IN raises
* OUT. The summed input current passes through H0/(1 + s*tau)^3 and OUT
* rests at VBL with no input current. The signal charge enters apart, as
* (Q/tau)*exp(-t/tau) from t0, through the source in the bench.

.subckt shaper IN OUT h0=3.162e6 tau=167n vin=1.2 vbl=1.0

* hold the input node
Vhold IN 0 {vin}

* first pole, transimpedance H0
Fin n1 0 Vhold 1
R1 n1 0 {h0}
C1 n1 0 {tau/h0}

* second and third poles
E2 d2 0 n1 0 1
R2 d2 n2 1k
C2 n2 0 {tau/1k}
E3 d3 0 n2 0 1
R3 d3 n3 1k
C3 n3 0 {tau/1k}

* output level
Eout OUT 0 vol='{vbl} + v(n3)'
.ends shaper
