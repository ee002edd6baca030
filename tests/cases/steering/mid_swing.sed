# The inverters that drive the steering gates take RAMP and RAMP_B straight from the phase generator,
# whose edges cross at half supply, in place of the NAND pair's outputs that make them cross low. The
# NAND pair stays, driving only its own wiring. A device line names drain, gate, source and body in turn.
s/^\(X[^ ]* \)\(GATE_RAMP\) DRIVE_RAMP /\1\2 RAMP /I
s/^\(X[^ ]* \)\(GATE_DUMP\) DRIVE_DUMP /\1\2 RAMP_B /I
