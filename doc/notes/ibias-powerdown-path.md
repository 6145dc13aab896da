# Bias: IBIAS kept drawing its current in power-down

## What failed

The power-down bench fed IBIAS from an ideal 20 uA source on its own supply and counted only the current into VDD, which read 0.63 uA at ff_hot. Once the pin is fed from a PMOS mirror on the bench supply and the current delivered into the pin is counted too, the old bias cell draws 20.05 uA through the pin with EN low at ff_hot, so the figure becomes about 20.7 uA against the 5 uA limit.

## Cause

A switch (W = 2, L = 0.15) clamped IBIAS to VSS while EN was low, so the reference current was taken to ground instead of being refused. The current left the chip through VSS without passing the VDD pin, and the bench did not see it.

## Fix

- The clamp is gone. An NMOS switch (W = 8, L = 0.15, gate on the buffered EN) now sits in series between the IBIAS pin and the gate and drain node of the IBIAS diode. With EN low the pin is open and the bench mirror's output rises to its own supply.
- The same NMOS that clamped the pin now holds the diode's gate node at VSS in power-down, so the sinks stay off. The switch is outside the diode and its mirror, so the mirror ratio does not depend on it.
- The switch has only about 0.1 V of overdrive at ss_cold, where the pin sits near 0.78 V. A W = 2 switch there dropped 0.8 V and pushed the bench mirror out of saturation. W = 8 drops 22 mV at ss_cold and 6 mV at tt.

Every bench now feeds IBIAS from a W/L = 16/4 PMOS mirror on the bench supply, whose reference keeps running in power-down, and the power-down figure adds the current delivered into the pin (through a 0 V source) to the current into VDD. At ff_hot the pin now draws 26 pA and the power-down figure is 0.63 uA.

The figures in this note are from schematic simulations (no layout is drawn): scratch operating points of the bias cell with the bench mirror at tt, ss_cold and ff_hot (old and new cell), and the power-down bench at ff_hot with the new cell.
