# VREF pulled down at every read

The comparator's reference input VR was first held at VSS between reads, like SB. At each read the isolation device then charged VR from VREF, and the high-impedance divider output fell by about 100 mV, far beyond its 0.5% budget. VR is now tied to VREF through a small nfet_01v8_lvt gated by BLPRE between reads, so it starts each read at VREF. In a five-read slice run VREF at SAEN stayed within -4 to +9 mV of its idle value (slice bench, schematic).
