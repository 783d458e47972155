# Track-and-hold

All from standalone schematic runs of th_pedestal and scratch step decks.

## Half-size dummies raised the pedestal

With 12 um switches at tt, a three-level bench gave 0.94 mV of
signal-dependent pedestal without dummies, 2.46 mV with dummies on the
track and hold phases, 2.51 mV with dummies switched after the main
switches, and 2.25 mV (6.7 mV of common mode) with a PMOS dummy only.
**Cause.** The bootstrapped NMOS injects almost signal-independent charge,
while a dummy driven at logic levels adds charge that depends on the
signal. **Fix.** No dummies. The architecture called for them, so this is a
departure from the architecture.

## Switch resistance 97 ohm at ss_cold

**Fix.** 24 um switches, a larger bootstrap capacitor and stronger drivers:
40 ohm at ss_cold.

## The boost started badly

The top plate drained through the discharge path, and the floating bottom
plate was driven to -0.44 V when it was released before the boosted gate
rose. **Fix.** The bottom plates are released two stages after HOLD, which
also keeps the input from being shorted to ground at the sampling edge.

## Settling at 320 MS/s

With 18 um switches a full-scale step left 10 mV at ss_cold, because about
0.3 ns went in the gate chain and the turn-on of the boost. **Fix.** 24 um
switches and faster NOR and HOLD drivers, at the cost of a larger pedestal
at ss_cold (1.48 to 1.90 mV).
