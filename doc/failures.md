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

## Output common mode after the preset at the fast corners (open)

The stage bench misses output_cm at ff_hot (58.2 mV) and ff_cold (31.8 mV), at the first
conversion while ready is high. Its figures at the read instants of run
`signoff run signoff/lugsca.toml` show the cause. During reset the outputs sit within 17 mV of
0.9 V. When the preset opens, the output common mode steps to 70 mV at ff_hot (13 mV at tt,
-7 mV at ss_cold) and then falls by about 17% a cycle to a steady 12 to 14 mV.

The preset holds cmc at vcmref, but the sinks need cmc about 10.7 mV above vcmref at ff_hot
(the ota bench's cmc_offset_mv, 2.4 mV at tt). Once the preset opens, cmc can only move through
the 100 fF sense capacitors, while the gates of the CMFB sinks load it with an estimated
1.3 pF, so the outputs must move several times the offset. The measured step is 5.6 to 8.5
times the offset across the corners. Each refresh then removes a fifth of the
error, the share that a 25 fF refresh capacitor has beside a 100 fF sense capacitor.

The source of the offset is not established yet. The replica's output sits at vcmref (0.62 to
0.68 V) instead of 0.9 V, and its sink and PMOS-source drains sit 3 to 19 mV away from the
main branch's, but those gaps are smallest at ff_hot, where the offset is largest, so they do
not explain it alone. The offset grows by about 4.5 mV from cold to hot at both ss and ff.

No fix is in yet. The row stays in signoff/pending until the offset is traced and either
removed at the replica or kept from reaching the outputs through the preset.

## Offset above the headroom budget (open)

The output headroom of 80 mV at each end of full scale was budgeted for an input-referred
offset of 1.5 mV rms. The gainerr bench prints the x8 output offset of each mismatch sample
(x8_offset_mv, the part that the plus and minus conversions share). Over the 30 samples at tt
of run `signoff run signoff/lugsca.toml` it is 21.7 mV rms, from -39.4 to +45.7 mV, which is
about 2.2 mV rms at the input through a noise gain of about 10. The figure holds every source
of offset in the stage, the switches' charge injection among them, and none has been separated
yet. The function rows are met at every corner without mismatch. The mismatch run of the
stage's full-scale conversions at ss_cold, which would show whether the headroom holds, is not
run yet and stands in signoff/pending.
