# The steering gates' inverters take RAMP and RAMP_B straight from the phase generator, whose
# edges cross at half supply, in place of the NAND pair that makes them cross low.
/^Xdrive_ramp /d
/^Xdrive_dump /d
/^XMgate_ramp_/s/ DRIVE_RAMP / RAMP /
/^XMgate_dump_/s/ DRIVE_DUMP / RAMP_B /
