* standin.inc: the bus current source as the reference's benches see it (IS
* and IR are cells of a later issue; until then the bias nodes PB and PBC are
* designed and judged for this stand-in). Included by the benches; not a
* bench itself.
* A pfet source with its source on pin VS (the bench reads the source current
* there, whatever path it takes), a cascode pfet, and two steering pfets:
* SEL low sends the current to OUT (the bus), SELB low to DUM (a dummy load
* held near the bus's mid level), so that the source's own current does not
* stop while the bus is switched. Bulks at VDD.
* M: devices in parallel (the mismatch bench uses many, so that the
* stand-in's own mismatch is small beside the reference's).
.subckt standin PB PBC SEL SELB OUT DUM VS VDD M=1
XMS  c   PB   VS VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 mult={M}
XMC  d   PBC  c  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 mult={M}
XMSW OUT SEL  d  VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 mult={M}
XMSD DUM SELB d  VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 mult={M}
.ends standin
