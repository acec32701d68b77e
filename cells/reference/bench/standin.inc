* standin.inc: the bus current source as the reference's benches see it (IS
* and IR are cells of a later issue; until then the bias nodes PB and PBC are
* designed and judged for this stand-in). Included by the benches; not a
* bench itself.
* A pfet source with its source on pin VS (the bench reads the source current
* there, whatever path it takes), then two steering pfets on its drain (SEL
* low: the bus branch, SELB low: the dummy branch), each followed by a
* cascode pfet on PBC, into OUT (the bus) or DUM (a dummy load held near the
* bus's mid level): the source's own current does not stop while the bus is
* switched, and the steering switches sit where the voltage is high, so that
* they are fully on with their gates at 0 V. Bulks at VDD.
* M: devices in parallel (the mismatch bench uses many, so that the
* stand-in's own mismatch is small beside the reference's).
.subckt standin PB PBC SEL SELB OUT DUM VS VDD M=1
XMS  c   PB   VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 m={9*M}
XMSW e   SEL  c  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m={M}
XMCW OUT PBC  e  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 m={9*M}
XMSD f   SELB c  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 m={M}
XMCD DUM PBC  f  VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 m={9*M}
.ends standin
