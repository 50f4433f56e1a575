# ----------------------------------------------------------------------
# write_lef.rb  LEF abstract of a cell, read from its GDS
# ----------------------------------------------------------------------
# klayout -b -r layout/write_lef.rb -rd gds=G -rd cdl=C -rd template=T -rd out=LEF

require 'json'

def fail_with(message)
  STDERR.puts("write_lef: #{message}")
  exit(2)
end

%w[gds cdl template out].each do |name|
  fail_with("missing -rd #{name}=...") unless eval("$#{name}")
end

template = JSON.parse(File.read($template))
layout = RBA::Layout.new
layout.read($gds)
fail_with("#{$gds} holds #{layout.top_cells.size} top cells") unless layout.top_cells.size == 1
cell = layout.top_cell
dbu = layout.dbu
layer = lambda do |name|
  number, datatype = template['layers'][name]
  layout.find_layer(number, datatype)
end

# Port order and directions come from the schematic
subckt = nil
pininfo = {}
inside = false
# SPICE continuation lines are joined to the line they continue
joined = []
File.readlines($cdl).each do |line|
  if line.start_with?('+') && !joined.empty?
    joined[-1] = joined[-1].chomp + ' ' + line[1..]
  else
    joined << line
  end
end
joined.each do |line|
  words = line.split
  next if words.empty?
  if words[0].casecmp('.SUBCKT').zero?
    inside = words[1] == cell.name
    subckt = words[2..] if inside
  elsif words[0].casecmp('.ENDS').zero?
    inside = false
  elsif inside && words[0].casecmp('*.PININFO').zero?
    words[1..].each do |entry|
      name, kind = entry.split(':')
      pininfo[name] = kind
    end
  end
end
fail_with("#{$cdl} has no .SUBCKT #{cell.name}") unless subckt
subckt.each { |port| fail_with("#{$cdl} gives no direction for #{port}") unless pininfo[port] }

def region_of(cell, index)
  index.nil? ? RBA::Region.new : RBA::Region.new(cell.begin_shapes_rec(index))
end

metal1 = region_of(cell, layer.call('Metal1')).merged
pins = region_of(cell, layer.call('Metal1.pin')).merged
via1 = region_of(cell, layer.call('Via1')).merged
metal2 = region_of(cell, layer.call('Metal2')).merged
metal2_pins = region_of(cell, layer.call('Metal2.pin')).merged
poly = region_of(cell, layer.call('GatPoly')).merged
activ = region_of(cell, layer.call('Activ')).merged
cont = region_of(cell, layer.call('Cont'))
gates = activ & poly
diffusion = activ - poly

# labels on the text layers name the pin shapes under them
def labels_on(cell, index)
  labels = {}
  return labels if index.nil?
  cell.shapes(index).each do |shape|
    next unless shape.is_text?
    (labels[shape.text.string] ||= []) << shape.text.trans.disp
  end
  labels
end

text_index = layer.call('Metal1.text')
fail_with('no Metal1 labels in the layout') if text_index.nil?
labels = labels_on(cell, text_index)
metal2_labels = labels_on(cell, layer.call('Metal2.text'))

def labelled(port, points, pins, metal, name)
  shapes = RBA::Region.new
  points.each do |point|
    probe = RBA::Region.new(RBA::Box.new(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    hit = pins.interacting(probe)
    fail_with("label #{port} is not on a #{name} pin shape") if hit.is_empty?
    shapes += metal.interacting(hit)
  end
  shapes.merged
end

# A port holds the metal under its labelled pin shapes, and the Via1s between its
# Metal1 and Metal2.
port_metal = {}
port_vias = {}
port_metal2 = {}
subckt.each do |port|
  points = labels[port]
  fail_with("port #{port} has no label") unless points
  port_metal[port] = labelled(port, points, pins, metal1, 'Metal1')
  port_metal2[port] = labelled(port, metal2_labels.fetch(port, []), metal2_pins, metal2, 'Metal2')
  port_vias[port] = (via1.interacting(port_metal[port]) + via1.interacting(port_metal2[port])).merged
  stray = port_vias[port].not_inside(port_metal[port]) + port_vias[port].not_inside(port_metal2[port])
  fail_with("a Via1 of port #{port} joins it to metal outside its pin shapes") unless stray.is_empty?
end
port_metal.keys.combination(2).each do |a, b|
  fail_with("ports #{a} and #{b} share Metal1") unless (port_metal[a] & port_metal[b]).is_empty?
  fail_with("ports #{a} and #{b} share Metal2") unless (port_metal2[a] & port_metal2[b]).is_empty?
end

union = lambda { |regions| regions.inject(RBA::Region.new) { |sum, r| sum + r } }
obstruction = {
  'Metal1' => metal1 - union.call(port_metal.values),
  'Via1'   => via1 - union.call(port_vias.values),
  'Metal2' => metal2 - union.call(port_metal2.values)
}

# Antenna areas: gate area behind each input, diffusion on the output
def area_um2(region, dbu)
  region.area * dbu * dbu
end

antenna = {}
subckt.each do |port|
  metal = port_metal[port]
  touching = cont.interacting(metal)
  case pininfo[port]
  when 'I'
    gate_poly = poly.interacting(touching)
    antenna[port] = ['ANTENNAGATEAREA', area_um2(gates.interacting(gate_poly), dbu)]
  when 'O'
    antenna[port] = ['ANTENNADIFFAREA', area_um2(diffusion.interacting(touching), dbu)]
  end
end

# ======================================================================
# Writing
# ======================================================================

def fmt(value)
  format('%.3f', value).sub(/0+$/, '').sub(/\.$/, '')
end

def rects(region, dbu)
  region.decompose_trapezoids(RBA::Polygon::TD_simple).each.map do |polygon|
    box = polygon.bbox
    fail_with('a non-rectangular piece in the abstract') unless polygon.area == box.area
    format('        RECT %s %s %s %s ;', fmt(box.left * dbu), fmt(box.bottom * dbu),
           fmt(box.right * dbu), fmt(box.top * dbu))
  end.sort
end

boundary = region_of(cell, layer.call(template['boundary']['layer']))
fail_with('no boundary shape') if boundary.is_empty?
size = boundary.bbox
rails = { 'VDD' => 'POWER', 'VSS' => 'GROUND' }
directions = { 'I' => 'INPUT', 'O' => 'OUTPUT', 'B' => 'INOUT' }

lines = []
lines << "# generated by klayout -b -r layout/write_lef.rb from #{File.basename($gds)}"
lines << 'VERSION 5.7 ;'
lines << 'BUSBITCHARS "[]" ;'
lines << 'DIVIDERCHAR "/" ;'
lines << ''
lines << "MACRO #{cell.name}"
lines << '  CLASS CORE ;'
lines << '  ORIGIN 0 0 ;'
lines << "  FOREIGN #{cell.name} 0 0 ;"
lines << "  SIZE #{fmt(size.width * dbu)} BY #{fmt(size.height * dbu)} ;"
lines << '  SYMMETRY X Y ;'
lines << "  SITE #{template['site']['name']} ;"
subckt.each do |port|
  lines << "  PIN #{port}"
  lines << "    DIRECTION #{directions.fetch(pininfo[port])} ;"
  lines << "    USE #{rails.fetch(port, 'SIGNAL')} ;"
  lines << '    SHAPE ABUTMENT ;' if rails.key?(port)
  if antenna[port]
    kind, value = antenna[port]
    lines << '    ANTENNAMODEL OXIDE1 ;' if kind == 'ANTENNAGATEAREA'
    lines << format('      %s %.4f LAYER Metal1 ;', kind, value)
  end
  lines << '    PORT'
  { 'Metal1' => port_metal, 'Via1' => port_vias, 'Metal2' => port_metal2 }.each do |name, regions|
    next if regions[port].is_empty?
    lines << "      LAYER #{name} ;"
    lines.concat(rects(regions[port], dbu))
  end
  lines << '    END'
  lines << "  END #{port}"
end
obs = []
obstruction.each do |name, region|
  next if region.is_empty?
  obs << "    LAYER #{name} ;"
  obs.concat(rects(region, dbu))
end
unless obs.empty?
  lines << '  OBS'
  lines.concat(obs)
  lines << '  END'
end
lines << "END #{cell.name}"
lines << ''
lines << 'END LIBRARY'
File.write($out, lines.join("\n") + "\n")
