# The layout's geometry for the estimate of each net's parasitic capacitance
# (KLayout, Ruby DSL), read by flow/capcheck.tcl, which turns it into fF with
# the kit's coefficients. It is a second way to the figure that Magic's
# extraction gives (flow/pex.tcl): another tool, reading the same GDS, with a
# simpler model written from the definition of each term.
#   klayout -b -r flow/cap_estimate.drc -rd input=CELL.gds -rd top_cell=CELL \
#           -rd halo=2.0
# Nets: the conductors joined through their contacts and vias, named by the
# label texts on li1 and metal; the n-well joins the n-tap's net and the
# substrate is the net of the p-tap (outside the n-well). Diffusion under
# poly is a gate (the device models hold its capacitance), so poly over
# diffusion is not a plate and diffusion is cut there into source and drain.
# Printed, one line a figure (lengths in um, areas in um^2):
#   NET name
#   SUBSTRATE name                        the p-tap's net
#   PERIM net layer perimeter             each net's merged outline on a layer
#   OVER net layer below net2 area        its area over the nearest conductor
#                                         below (any net; sd, ptap, ntap the
#                                         diffusions, `sub` the substrate,
#                                         `nwell` an n-well of net2)
#   SIDE net layer net2 length distance   its edges facing the nearest edges
#                                         of another net on the same layer,
#                                         within halo (projected length)
#   UNMODELLED layer count                shapes on a conductor the model has
#                                         no terms for (MIM capacitors)
#   ESTIMATE_DONE
# sky130 GDS layers (as Magic writes them)

source($input, $top_cell)
deep
halo_um = ($halo || "2.0").to_f

nwell = input(64, 20)
diff  = input(65, 20)
tap   = input(65, 44)
poly  = input(66, 20)
licon = input(66, 44)
li    = input(67, 20)
mcon  = input(67, 44)
m1    = input(68, 20)
via   = input(68, 44)
m2    = input(69, 20)
via2  = input(69, 44)
m3    = input(70, 20)
via3  = input(70, 44)
m4    = input(71, 20)
via4  = input(71, 44)
m5    = input(72, 20)
capm  = input(89, 44)
capm2 = input(97, 44)

sd    = diff - poly
polyf = poly - diff
ptap  = tap - nwell
ntap  = tap & nwell

connect(sd, licon); connect(ptap, licon); connect(ntap, licon); connect(poly, licon)
connect(poly, polyf)
connect(licon, li); connect(li, mcon); connect(mcon, m1); connect(m1, via)
connect(via, m2); connect(m2, via2); connect(via2, m3); connect(m3, via3)
connect(via3, m4); connect(m4, via4); connect(via4, m5)
connect(nwell, ntap)
[[li, 67], [m1, 68], [m2, 69], [m3, 70], [m4, 71], [m5, 72], [poly, 66]].each do |l, g|
  connect(l, labels(g, 5))
end

nl = netlist
l2n = l2n_data
ckt = nl.circuit_by_name($top_cell)
raise "no circuit #{$top_cell} in the netlist" unless ckt

[["capm", capm], ["capm2", capm2]].each do |n, l|
  c = l.data.count
  puts "UNMODELLED #{n} #{c}" if c > 0
end

nets = []
ckt.each_net { |n| nets << n }
name = {}
nets.each { |n| name[n] = n.expanded_name }
nets.each { |n| puts "NET #{name[n]}" }
sub = nets.find { |n| !l2n.shapes_of_net(n, ptap.data, true).is_empty? }
puts "SUBSTRATE #{sub ? name[sub] : '?'}"

# conductors bottom up, each with the layers below it, nearest first
conductors = [["poly", polyf], ["li", li], ["m1", m1], ["m2", m2], ["m3", m3], ["m4", m4], ["m5", m5]]
lower = [["sd", sd], ["ptap", ptap], ["ntap", ntap]]
plates = {}
conductors.each do |ln, l|
  plates[ln] = lower.reverse
  lower = lower + [[ln, l]]
end
layers = conductors + [["sd", sd], ["ptap", ptap], ["ntap", ntap], ["nwell", nwell]]
sh = {}
nets.each { |n| layers.each { |ln, l| sh[[n, ln]] = l2n.shapes_of_net(n, l.data, true).merged } }
all = {}
layers.each { |ln, l| all[ln] = RBA::Region::new; nets.each { |n| all[ln] += sh[[n, ln]] }; all[ln].merge }

conductors.each do |ln, l|
  nets.each do |n|
    r = sh[[n, ln]]
    next if r.is_empty?
    puts "PERIM #{name[n]} #{ln} #{r.perimeter / 1000.0}"
    rest = r.dup
    plates[ln].each do |bn, bl|
      over = rest & all[bn]
      next if over.is_empty?
      nets.each do |n2|
        a = (over & sh[[n2, bn]]).area / 1e6
        puts "OVER #{name[n]} #{ln} #{bn} #{name[n2]} #{a}" if a > 0
      end
      rest = rest - all[bn]
    end
    inwell = rest & all["nwell"]
    nets.each do |n2|
      a = (inwell & sh[[n2, "nwell"]]).area / 1e6
      puts "OVER #{name[n]} #{ln} nwell #{name[n2]} #{a}" if a > 0
    end
    a = (rest - all["nwell"]).area / 1e6
    puts "OVER #{name[n]} #{ln} sub #{sub ? name[sub] : '?'} #{a}" if a > 0
    # the edges facing the nearest shapes of the other nets on this layer
    others = all[ln] - r
    next if others.is_empty?
    eps = r.separation_check(others, (halo_um * 1000).round, false, RBA::Region::Projection)
    eps.each do |ep|
      len = [ep.first.length, ep.second.length].min / 1000.0
      next if len <= 0
      e2 = RBA::Edges::new([ep.second])
      owner = nets.find { |n2| n2 != n && !sh[[n2, ln]].interacting(e2).is_empty? }
      puts "SIDE #{name[n]} #{ln} #{owner ? name[owner] : '?'} #{len} #{ep.distance / 1000.0}"
    end
  end
end
puts "ESTIMATE_DONE"
