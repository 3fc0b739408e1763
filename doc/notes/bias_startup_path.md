# Bias start-up path

The first start-up device Msu joined pbias to nbias, so its current had to pass through the diode Mp2 and the reference Mref in series. That path needs the pfet_01v8 source-gate voltage (1.29 V for W=8 L=2 at 10 µA, tt) plus the nfet_01v8 gate voltage, and on the 1 ms supply ramp of the startup bench the core at tt only started once the supply passed 1.6 V, at 0.9 ms. Msu now pulls pbias to vss, so the core p-mirrors drive Mref directly. From the dead state the reference current reaches 90 % of its final value within 0.2 µs, and on the ramp it reaches half its final value at 1.17 to 1.31 V of supply (startup bench at tt, ss and ff, each at -40 and 85 C).

The dead state of the bench holds every n-side node at 0 V and every p-side node (pbias, pout, vbp) at the supply. A p-mirror gate held at 0 V with the supply up is a start-up kick in itself, and the filter capacitor on vbp would pull pbias low through its resistor. With the planted fault the core stayed dead from both this state and an all-zero state (startup bench, tt).
