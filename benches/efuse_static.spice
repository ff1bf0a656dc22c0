* static fuse model
* A plain resistor for the threshold, drive, access and start-up benches. Node IM carries
* the fuse current as 1 V per mA so that benches can take its peak.
.subckt efuse_link SL X rfuse=75
VSENSE SL N 0
RFUSE N X {rfuse}
BIM IM 0 V = abs(i(VSENSE)) * 1000
.ends efuse_link
