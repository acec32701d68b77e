# Guard-ring check of the Uxbal project (KLayout DRC, Ruby DSL).
#   klayout -b -r flow/guard_ring.drc -rd input=CELL.gds -rd top_cell=CELL \
#           -rd report=guard_ring.lyrdb
# Rules (each violation is one item in the report):
#   gr.1  every transistor diffusion lies inside the hole of a closed,
#         contacted p+ tap ring (p+ tap outside n-well, licon on it, li over
#         every one of its licons)
#   gr.2  every p-diffusion lies inside the hole of a closed, contacted n+ tap
#         ring that sits inside an n-well
#   gr.3  every p-diffusion lies inside an n-well
# sky130 GDS layers (as Magic writes them)

source($input, $top_cell)
report("Uxbal guard-ring check", $report)
deep

diff  = input(65, 20)
tap   = input(65, 44)
nwell = input(64, 20)
poly  = input(66, 20)
licon = input(66, 44)
li    = input(67, 20)
nsdm  = input(93, 44)
psdm  = input(94, 20)

# taps by implant
ptap = tap.and(psdm).not(nwell)
ntap = tap.and(nsdm).and(nwell)

# a tap ring is contacted when it carries licon and every licon on it is
# covered by li; it is closed when its merged polygon has a hole
def rings_of(t, licon, li)
  r = t.merged.with_holes(1, nil)
  lc = licon.and(r)
  bad = lc.not(li)
  r.interacting(lc).not_interacting(bad)
end

prings = rings_of(ptap, licon, li)
nrings = rings_of(ntap, licon, li).inside(nwell)

phole = prings.holes
nhole = nrings.holes

gate  = diff.and(poly)
tdiff = diff.interacting(gate)
pdiff = diff.and(psdm)

tdiff.not_inside(phole).output("gr.1", "gr.1 : transistor diffusion not inside a closed contacted p+ tap ring")
pdiff.not_inside(nhole).output("gr.2", "gr.2 : p-diffusion not inside a closed contacted n+ tap ring in n-well")
pdiff.not_inside(nwell).output("gr.3", "gr.3 : p-diffusion not inside n-well")

# counts for the calling script (flow/drc.tcl reads this line)
puts "GR_COUNTS diff=#{diff.data.count} tdiff=#{tdiff.data.count} pdiff=#{pdiff.data.count} prings=#{prings.data.count} nrings=#{nrings.data.count}"
