# ----------------------------------------------------------------------
# draw_cell.rb  Draws a cell's GDS from its plan
# ----------------------------------------------------------------------
# klayout -b -r layout/draw_cell.rb -rd plan=P -rd rules=R -rd template=T -rd out=GDS

require 'json'

def fail_with(message)
  STDERR.puts("draw_cell: #{message}")
  exit(2)
end

%w[plan rules template out].each do |name|
  fail_with("missing -rd #{name}=...") unless eval("$#{name}")
end

plan = JSON.parse(File.read($plan))
rule_table = JSON.parse(File.read($rules))
template = JSON.parse(File.read($template))

# Every length is taken in integer nanometres
def nm(value)
  (value * 1000.0).round
end

grid = nm(rule_table['grid'])

# part of a centred shape left of or below its centre, on the grid
def low(width, grid)
  (width / 2 / grid) * grid
end

rule = lambda do |name|
  entry = rule_table['rules'][name]
  fail_with("rule #{name} is not in the rule table") unless entry
  nm(entry['value'])
end

# ======================================================================
# Rule-derived sizes
# ======================================================================

gate          = rule.call('Gat.a')
gate_space    = rule.call('Gat.b')
contact       = rule.call('Cnt.a')
activ_encl    = rule.call('Cnt.c')
poly_encl     = rule.call('Cnt.d')
contact_gate  = rule.call('Cnt.f')
activ_space   = rule.call('Act.b')
m1_width      = rule.call('M1.a')
m1_endcap     = rule.call('M1.c1')
m1_encl       = rule.call('M1.c')
via           = rule.call('V1.a')
via_encl      = rule.call('V1.c')
via_endcap    = rule.call('V1.c1')
m2_encl       = rule.call('M2.c')
m2_endcap     = rule.call('M2.c1')
poly_pad      = contact + 2 * poly_encl
contact_pad_x = contact + 2 * m1_endcap
contact_pad_y = contact + 2 * m1_encl

pitch = {
  'contacted'   => gate + 2 * contact_gate + contact,
  'break'       => gate + 2 * (contact_gate + contact + activ_encl) + activ_space,
  'uncontacted' => poly_pad + gate_space
}

# ======================================================================
# Plan checks
# ======================================================================

gates = plan['gates'].map { |g| nm(g['x']) }
kinds = plan['gap_kinds']
fail_with('plan has no gates') if gates.empty?
fail_with('gap kinds do not match the gates') unless kinds.size == gates.size + 1
gates.each_cons(2).with_index do |(left, right), index|
  kind = kinds[index + 1]
  need = pitch[kind]
  fail_with("unknown gap kind #{kind}") unless need
  if right - left < need
    fail_with(format('gates %d and %d are %.3f um apart, the %s pitch is %.3f um',
                     index, index + 1, (right - left) / 1000.0, kind, need / 1000.0))
  end
end
plan['gate_pitches'].each do |kind, value|
  fail_with("plan pitch #{kind} #{value} differs from the rule table") unless nm(value) == pitch[kind]
end

# straps keep the poly space to every gate of another input
plan['poly_straps'].each do |strap|
  left = nm(strap['x0']) - low(gate, grid)
  right = nm(strap['x1']) - low(gate, grid) + gate
  plan['gates'].each do |g|
    next if g['input'] == strap['input']
    x0 = nm(g['x']) - low(gate, grid)
    next if x0 >= right + gate_space || x0 + gate <= left - gate_space
    fail_with(format('poly strap of %s comes within %.3f um of the gate of %s at %.3f um',
                     strap['input'], gate_space / 1000.0, g['input'], g['x']))
  end
end

# every Via1 lies inside a pin bar and a Metal2 wire of its own net
%w[pins metal2 vias].each do |key|
  fail_with("plan has no #{key} list") unless plan[key].is_a?(Array)
end
# The endcap rule holds at two opposite sides and the side rule at the other two.
encloses = lambda do |outer, inner, side, endcap|
  margins = [inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3]]
  margins.min >= side && ([margins[0], margins[2]].min >= endcap || [margins[1], margins[3]].min >= endcap)
end
holders = [['pins',   'pin bar',     via_encl, via_endcap],
           ['metal2', 'Metal2 wire', m2_encl,  m2_endcap]]
plan['vias'].each do |item|
  x0 = nm(item['x']) - low(via, grid)
  y0 = nm(item['y']) - low(via, grid)
  cut = [x0, y0, x0 + via, y0 + via]
  holders.each do |key, what, side, endcap|
    found = plan[key].any? do |shape|
      shape['net'] == item['net'] && encloses.call(shape['rect'].map { |v| nm(v) }, cut, side, endcap)
    end
    next if found
    fail_with(format('Via1 of %s at %.3f %.3f um lies in no %s of its own net with the rule enclosures',
                     item['net'], item['x'], item['y'], what))
  end
end

# ======================================================================
# Layout
# ======================================================================

layout = RBA::Layout.new
layout.dbu = 0.001
cell = layout.create_cell(plan['cell'])
layers = {}
template['layers'].each do |name, (number, datatype)|
  layers[name] = layout.layer(number, datatype)
end

box = lambda do |layer, x0, y0, x1, y1|
  fail_with("layer #{layer} is not in the template") unless layers[layer]
  fail_with("degenerate box on #{layer}") if x1 <= x0 || y1 <= y0
  cell.shapes(layers[layer]).insert(RBA::Box.new(x0, y0, x1, y1))
end
centred = lambda do |layer, x, y, w, h|
  x0 = x - low(w, grid)
  y0 = y - low(h, grid)
  box.call(layer, x0, y0, x0 + w, y0 + h)
end
label = lambda do |layer, text, x, y|
  fail_with("layer #{layer} is not in the template") unless layers[layer]
  size = nm(template['pins']['text_size'])
  cell.shapes(layers[layer]).insert(RBA::Text.new(text, RBA::Trans.new(x, y), size, 0))
end

width = nm(plan['width'])
height = nm(plan['height'])
site = nm(template['site']['width'])
fail_with('cell width is not a whole number of sites') unless width % site == 0

# A single-row template names one of each strip. The double-height one
# lists them, and its NWell tie under the middle rail sits at the cell's ends
# only, so that the gate columns can cross the rail.
rail_half = nm(template['rail']['width']) / 2
if template['rows'] == 2
  rails = template['rail']['rails'].map { |r| [r['net'], nm(r['y'])] }
  strips = template['ties']['strips'].map { |t| [nm(t['activ_y_low']), nm(t['activ_y_high']), t['span']] }
  psd = template['psd']
  wells = [template['nwell']]
  end_tie = nm(template['ties']['end_length'])
else
  rails = [['VSS', nm(template['rail']['vss_y'])], ['VDD', nm(template['rail']['vdd_y'])]]
  strips = %w[substrate well].map do |kind|
    [nm(template['ties'][kind]['activ_y_low']), nm(template['ties'][kind]['activ_y_high']), 'full']
  end
  psd = [template['psd']['tie'], template['psd']['pmos']]
  wells = [template['nwell']]
  end_tie = 0
end
fail_with("plan is #{plan['height']} um high, the template's site #{template['site']['height']} um") unless
  nm(plan['height']) == nm(template['site']['height'])

# boundary, rails and ties
box.call(template['boundary']['layer'], 0, 0, width, height)
pin_layer = template['pins']['layer']
text_layer = template['pins']['text']
rails.each do |net, y|
  box.call('Metal1', 0, y - rail_half, width, y + rail_half)
  box.call(pin_layer, 0, y - rail_half, width, y + rail_half)
  label.call(text_layer, net, width / 2, y)
end

ties = template['ties']
pitch_x = nm(ties['contact_pitch'])
offset_x = nm(ties['contact_offset'])
strips.each do |low, high, span|
  fail_with("tie strip span #{span.inspect} is neither full nor ends") unless %w[full ends].include?(span)
  if span == 'full'
    box.call('Activ', 0, low, width, high)
    x = offset_x
    while x + contact / 2 <= width
      centred.call('Cont', x, (low + high) / 2, contact, contact)
      x += pitch_x
    end
  else
    box.call('Activ', 0, low, end_tie, high)
    box.call('Activ', width - end_tie, low, width, high)
    centred.call('Cont', offset_x, (low + high) / 2, contact, contact)
    centred.call('Cont', width - offset_x, (low + high) / 2, contact, contact)
  end
end

# wells and implants
wells.each do |well|
  box.call('NWell', -nm(well['x_overhang']), nm(well['y_low']),
           width + nm(well['x_overhang']), nm(well['y_high']))
end
psd.each do |implant|
  box.call('pSD', -nm(implant['x_overhang']), nm(implant['y_low']),
           width + nm(implant['x_overhang']), nm(implant['y_high']))
end

# gates keep Gat.d to the end ties
if end_tie > 0
  plan['gates'].each do |g|
    x = nm(g['x'])
    next if x - low(gate, grid) >= end_tie + rule.call('Gat.d') && x - low(gate, grid) + gate <= width - end_tie - rule.call('Gat.d')
    fail_with(format('gate at %.3f um comes within Gat.d of an end tie', g['x']))
  end
end

# diffusion
plan['activ'].each do |item|
  x0, y0, x1, y1 = item['rect'].map { |v| nm(v) }
  box.call('Activ', x0, y0, x1, y1)
end

# gates, straps and poly contacts
plan['gates'].each do |g|
  x = nm(g['x'])
  box.call('GatPoly', x - low(gate, grid), nm(g['y0']), x - low(gate, grid) + gate, nm(g['y1']))
end
plan['poly_straps'].each do |strap|
  y = nm(strap['y'])
  y0 = y - low(poly_pad, grid)
  box.call('GatPoly', nm(strap['x0']) - low(gate, grid), y0,
           nm(strap['x1']) - low(gate, grid) + gate, y0 + poly_pad)
end
plan['poly_contacts'].each do |pad|
  x = nm(pad['x'])
  y = nm(pad['y'])
  centred.call('GatPoly', x, y, poly_pad, poly_pad)
  centred.call('Cont', x, y, contact, contact)
  centred.call('Metal1', x, y, contact_pad_x, contact_pad_y)
end

# The plan places straps and pads by gate positions alone, so the drawn
# poly is checked against Gat.b as a whole, space and notch.
poly = RBA::Region.new(cell.begin_shapes_rec(layers['GatPoly'])).merged
close = poly.space_check(gate_space)
unless close.is_empty?
  pair = close.each.first
  spot = pair.bbox.center
  fail_with(format('drawn GatPoly shapes come %.3f um apart near %.3f %.3f um, below Gat.b of %.3f um',
                   pair.distance / 1000.0, spot.x / 1000.0, spot.y / 1000.0, gate_space / 1000.0))
end

# diffusion contacts
plan['activ_contacts'].each do |item|
  x = nm(item['x'])
  y = nm(item['y'])
  centred.call('Cont', x, y, contact, contact)
  centred.call('Metal1', x, y, contact_pad_x, contact_pad_y)
end

# Metal1 wires as centre lines
# A rail tooth is as wide as a contact pad but ends flush with it.
plan['metal1'].each do |wire|
  across = wire['width'] == 'contact' ? contact_pad_x : m1_width
  along = m1_width
  ax, ay = wire['from'].map { |v| nm(v) }
  bx, by = wire['to'].map { |v| nm(v) }
  size_x = ax == bx ? across : along
  size_y = ax == bx ? along : across
  x0 = [ax, bx].min - low(size_x, grid)
  y0 = [ay, by].min - low(size_y, grid)
  box.call('Metal1', x0, y0, [ax, bx].max - low(size_x, grid) + size_x, [ay, by].max - low(size_y, grid) + size_y)
end

# pins
plan['pins'].each do |pin|
  x0, y0, x1, y1 = pin['rect'].map { |v| nm(v) }
  box.call('Metal1', x0, y0, x1, y1)
  box.call(pin_layer, x0, y0, x1, y1)
  label.call(text_layer, pin['net'], (x0 + x1) / 2, (y0 + y1) / 2)
end

# Via1 and Metal2 joins
plan['vias'].each do |item|
  centred.call('Via1', nm(item['x']), nm(item['y']), via, via)
end
plan['metal2'].each do |wire|
  x0, y0, x1, y1 = wire['rect'].map { |v| nm(v) }
  box.call('Metal2', x0, y0, x1, y1)
  box.call('Metal2.pin', x0, y0, x1, y1)
  label.call('Metal2.text', wire['net'], (x0 + x1) / 2, (y0 + y1) / 2)
end

layers.each do |name, index|
  next if name.end_with?('.text')
  polygons = RBA::Region.new(cell.shapes(index)).merged.each.map(&:dup)
  cell.shapes(index).clear
  polygons.each { |polygon| cell.shapes(index).insert(polygon) }
end

layout.write($out)
