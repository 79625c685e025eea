* delmix reference transient

* Keep this deck exactly as it is.  Its CPU seconds per accepted time point
* give the speed of the machine beside every CPU record, so any change makes
* the earlier reference figures incomparable.  It uses ngspice's built-in
* BSIM4 defaults, not the kit, so that it needs no .lib call.
.model nch nmos level=54 version=4.8
.model pch pmos level=54 version=4.8

.subckt inverter in out vdd
mn out in 0 0 nch w=1u l=0.15u ad=0.3p as=0.3p pd=2.6u ps=2.6u
mp out in vdd vdd pch w=2u l=0.15u ad=0.6p as=0.6p pd=4.6u ps=4.6u
cload out 0 5f
.ends

* 31-stage ring oscillator
vdd vdd 0 1.8
x0 n0 n1 vdd inverter
x1 n1 n2 vdd inverter
x2 n2 n3 vdd inverter
x3 n3 n4 vdd inverter
x4 n4 n5 vdd inverter
x5 n5 n6 vdd inverter
x6 n6 n7 vdd inverter
x7 n7 n8 vdd inverter
x8 n8 n9 vdd inverter
x9 n9 n10 vdd inverter
x10 n10 n11 vdd inverter
x11 n11 n12 vdd inverter
x12 n12 n13 vdd inverter
x13 n13 n14 vdd inverter
x14 n14 n15 vdd inverter
x15 n15 n16 vdd inverter
x16 n16 n17 vdd inverter
x17 n17 n18 vdd inverter
x18 n18 n19 vdd inverter
x19 n19 n20 vdd inverter
x20 n20 n21 vdd inverter
x21 n21 n22 vdd inverter
x22 n22 n23 vdd inverter
x23 n23 n24 vdd inverter
x24 n24 n25 vdd inverter
x25 n25 n26 vdd inverter
x26 n26 n27 vdd inverter
x27 n27 n28 vdd inverter
x28 n28 n29 vdd inverter
x29 n29 n30 vdd inverter
x30 n30 n0 vdd inverter
.ic v(n0)=0

* run and count
.save v(n0)
.control
set num_threads=1
tran 1p 200n 0 5p
rusage accept rejected totiter time
.endc
.end
