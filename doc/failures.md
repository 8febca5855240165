# Design failures

Each failure met while building the stage, with its cause and its fix. Figures are from the
schematic.

## loops found no common-mode crossover at ff_cold

The common-mode loop measure (`cm_fc`) found no 0 dB crossing in the ff_cold run of the loops
bench, so cm_pm had no figure there. The deck carried its own `.param vdd=1.8`, which the
sign-off header's corner supply does not override, so the ff_cold run biased the OTA at 1.8 V
instead of 1.9 V. The ota bench had the same line. Both lines were removed, and every bench now
takes its supply from the corner alone. The ff_cold run of loops after the change
(`signoff sim signoff/lugsca.toml loops --corner ff_cold`) gives cm_pm of 92.8 deg at
13.2 MHz, with the output common mode at 899.7 mV.

## Stage released reset before the bias could have started

The first stage bench released rst_n 3.37 us after the start of the supply ramp. Ready rises on
the third phi1 edge after release, so a bias at the startup row's limit of 10 us would still
have been starting while conversions were marked valid. The Ports table now states a minimum
reset time of 11.4 us after vdd passes 1.7 V, and the stage bench releases reset at exactly that
time at every corner, from the corner's own supply.
