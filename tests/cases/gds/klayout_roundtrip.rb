# A GDS through KLayout: read, then written back (the test of
# flow/magic/gds_ports.tcl in tests/test_gates.tcl). Run by klayout:
#   klayout -b -r klayout_roundtrip.rb -rd inp=IN.gds -rd out=OUT.gds
#           [-rd swap=A,B] [-rd reverse=1] [-rd strip=1]
# With no option the layout is written as it was read, nothing changed.
# swap=A,B   the port-index properties (attribute 61) of the pin texts A and
#            B are exchanged: a GDS that says another port order
# reverse=1  every layer's shapes of every cell are put back in reverse
#            order (the same shapes and properties, another element order)
# strip=1    every shape's properties are dropped (the port indices with
#            them): a GDS that no longer says its port order
# Prints ROUNDTRIP_OK and what it changed; exits 1 on any problem.

PORT_PROP = 61

def fail(msg)
  puts "ROUNDTRIP_FAIL #{msg}"
  exit 1
end

fail("give -rd inp=... -rd out=...") if !$inp || !$out
ly = RBA::Layout.new
ly.read($inp)

if $swap || $reverse == "1" || $strip == "1"
  if $swap
    a, b = $swap.split(",")
    idx = {}
    ly.each_cell do |c|
      ly.layer_indexes.each do |li|
        c.shapes(li).each(RBA::Shapes::STexts) do |s|
          v = s.property(PORT_PROP)
          idx[s.text_string] = v if v != nil && [a, b].include?(s.text_string)
        end
      end
    end
    fail("no indexed pin texts #{a} and #{b} (found #{idx.keys.sort.join(' ')})") if idx.size != 2
    puts "swapping the port indices of #{a} (#{idx[a]}) and #{b} (#{idx[b]})"
  end
  n = 0
  ly.each_cell do |c|
    ly.layer_indexes.each do |li|
      sh = c.shapes(li)
      objs = []
      sh.each do |s|
        pid = s.prop_id
        if s.is_text?
          o = s.text
          if $swap && idx.has_key?(o.string) && s.property(PORT_PROP) != nil
            other = (o.string == a) ? b : a
            props = ly.properties(pid).map { |k, v| k == PORT_PROP ? [k, idx[other]] : [k, v] }
            pid = ly.properties_id(props)
          end
        elsif s.is_box?
          o = s.box
        elsif s.is_polygon? || s.is_simple_polygon?
          o = s.polygon
        elsif s.is_path?
          o = s.path
        else
          fail("a shape of a kind this script does not copy in cell #{c.name}")
        end
        pid = 0 if $strip == "1"
        objs << [o, pid]
      end
      objs.reverse! if $reverse == "1"
      sh.clear
      objs.each { |o, pid| pid != 0 ? sh.insert(o, pid) : sh.insert(o) }
      n += objs.size
    end
  end
  puts "rewrote #{n} shapes (swap=#{$swap || '-'} reverse=#{$reverse || '-'} strip=#{$strip || '-'})"
end

ly.write($out)
puts "ROUNDTRIP_OK #{$inp} -> #{$out}"
