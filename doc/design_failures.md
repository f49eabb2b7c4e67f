# nailna: design failures

Each failure met while building the design is kept here with its cause and its fix.

## 1. Noise figure at the slow, hot corner

The first core (C1 and C2 of 384 fF, 280 ohm rppd loads) read 4.87 to 5.05 dB across the band at ss, 1.08 V, 85 C, against the 5.0 dB limit. The cause was the noise of the cancelling pair M5 and M6, which is not cancelled and grows as γ / α, together with 11% from the load resistors. C1 and C2 were raised to 864 fF (α from 0.93 to 0.96) and the loads to 390 ohm (Rs / RL from 0.18 to 0.13). The same run then read 4.20 to 4.54 dB, with the gain up by 2 dB. These figures come from the schematic with the replica bias fed by ideal currents, in a design run outside the project's benches.

## 2. Gain read low in the wake bench

The first wake bench read a 5 GHz gain of 14.4 dB where the AC bench gave 17.0 dB. The transient was run with a 50 ps maximum step, four points a cycle of the tone, and the solver lost amplitude. The maximum step is now 5 ps, and the same scenario read 17.0 dB.

## 3. Bench cells counted in the supply current

The bench's own clock inverter and enable buffers were first fed from the IP's supply, so their switching at 32 MHz would have been counted in the powered-down current. The bench cells now have their own supply (vddb), and only the IP's current flows through VDD.

## 4. Supply voltage in the power bench

The power bench first multiplied the supply current by the parameter vdd inside the control block, where ngspice cannot read a netlist parameter, and the run stopped with an error. The power is now averaged from the product of the supply current and v(vdd).
