* standin.inc: the bus current source as the reference's benches see it (IS
* and IR are cells of a later issue; until then the bias nodes PB and PBC are
* designed and judged for this stand-in). Included by the benches; not a
* bench itself.
* Nine pfet units (W=2 L=8, each its own instance, so that each gets its own
* mismatch draw: an `m=` instance gets one draw of one unit's size) with
* their sources on pin VS (the bench reads the source current there, whatever
* path it takes), then two steering pfets on their common drain (SEL low:
* the bus branch, SELB low: the dummy branch), each followed by a cascode
* pfet on PBC (nine units W=2 L=2 as one instance: the cascode's own
* mismatch moves the current only through the units' drain voltage) into
* OUT (the bus) or DUM (a dummy load held near the bus's mid level): the
* source's own current does not stop while the bus is switched, and the
* steering switches sit where the voltage is high, so that they are fully
* on with their gates at 0 V. Bulks at VDD.
* EN low: XMPU pulls the units' common drain to VS (every unit at VDS = 0,
* no current), and the control holds both SEL and SELB high (both branches
* off): what the reference's interface asks of a source while idle
* (cells/reference/README.md).
.subckt standin PB PBC SEL SELB EN OUT DUM VS VDD
XMS1 c PB VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
XMS2 c PB VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
XMS3 c PB VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
XMS4 c PB VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
XMS5 c PB VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
XMS6 c PB VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
XMS7 c PB VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
XMS8 c PB VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
XMS9 c PB VS VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
XMPU c EN VS VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMSW e   SEL  c  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XMCW OUT PBC  e  VDD sky130_fd_pr__pfet_01v8 W=18 L=2 nf=9
XMSD f   SELB c  VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XMCD DUM PBC  f  VDD sky130_fd_pr__pfet_01v8 W=18 L=2 nf=9
.ends standin
