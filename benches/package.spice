* package: 50 ohm feed, off-core series inductor and pad
* L1 77.62 nH from the loss-aware L-network at VOUT 1.05 V (make largesignal, tt)
.subckt package emf port rf vss l1=77.62n

* source impedance of the antenna feed
rsource emf port 50

* off-core inductor, Q 50 at 915 MHz as a series resistance
l1 port inductor {l1}
rinductor inductor rf {2*3.14159265*915e6*l1/50}

* top-metal pad with no ESD device
cpad rf vss 50f
.ends package
