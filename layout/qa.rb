# ----------------------------------------------------------------------
# qa.rb  Pin access over placement phases, breaks and Metal2
# ----------------------------------------------------------------------
# klayout -b -r layout/qa.rb -rd gds=G -rd plan=P -rd rules=R -rd template=T -rd tracks=TCL -rd out=JSON

require 'json'

# Unusable input stops the run with status 2. A failing pin or break count
# is written to the report and ends the run with status 1.
def fail_with(message)
  STDERR.puts("qa: #{message}")
  exit(2)
end

%w[gds plan rules template tracks out].each do |name|
  fail_with("missing -rd #{name}=...") unless eval("$#{name}")
end

def require_file(path, what)
  fail_with("#{what} #{path} does not exist") unless File.file?(path)
  path
end

def read_input(path, what)
  File.read(require_file(path, what))
rescue SystemCallError => error
  fail_with("cannot read #{what} #{path}: #{error.message}")
end

def read_json(path, what)
  value = JSON.parse(read_input(path, what))
  fail_with("#{what} #{path} is not a JSON object") unless value.is_a?(Hash)
  value
rescue JSON::ParserError
  fail_with("#{what} #{path} is not valid JSON")
end

rule_table = read_json($rules, 'rule table')
template = read_json($template, 'cell template')
plan = read_json($plan, 'plan')
tracks_text = read_input($tracks, 'track file')
require_file($gds, 'GDS')

def nm(value)
  (value * 1000.0).round
end

def low(width, grid)
  (width / 2 / grid) * grid
end

fail_with("rule table #{$rules} has no grid") unless rule_table['grid'].is_a?(Numeric) && nm(rule_table['grid']) > 0
grid = nm(rule_table['grid'])

rule = lambda do |name|
  entry = rule_table['rules'].is_a?(Hash) ? rule_table['rules'][name] : nil
  fail_with("rule #{name} is not in the rule table") unless entry.is_a?(Hash) && entry['value'].is_a?(Numeric)
  nm(entry['value'])
end

template_value = lambda do |*keys|
  value = keys.inject(template) { |branch, key| branch.is_a?(Hash) ? branch[key] : nil }
  fail_with("cell template has no #{keys.join('.')}") if value.nil?
  value
end

template_length = lambda do |*keys|
  value = template_value.call(*keys)
  fail_with("cell template #{keys.join('.')} is not a length") unless value.is_a?(Numeric)
  nm(value)
end

# ======================================================================
# Rule-derived sizes
# ======================================================================

via        = rule.call('V1.a')
via_encl   = rule.call('V1.c')
via_endcap = rule.call('V1.c1')
m1_width   = rule.call('M1.a')
m1_space   = rule.call('M1.b')
m2_width   = rule.call('M2.a')
m2_space   = rule.call('M2.b')
m2_encl    = rule.call('M2.c')
m2_endcap  = rule.call('M2.c1')

site_width = template_length.call('site', 'width')
row_height = template_length.call('site', 'height')
fail_with("cell template site is #{site_width} by #{row_height} nm") unless site_width > 0 && row_height > 0

# Gate bands as in usefulgatesynth/tech.py bands(), listed with their side;
# the double-height template lists its four
double = template['rows'] == 2
if double
  bands = %w[n p].flat_map do |side|
    template_value.call('bands', side).map { |low, high| [side, nm(low), nm(high)] }
  end
else
  substrate_top = template_length.call('ties', 'substrate', 'activ_y_high')
  well_bottom   = template_length.call('ties', 'well', 'activ_y_low')
  tie_psd_top   = template_length.call('psd', 'tie', 'y_high')
  pmos_psd_top  = template_length.call('psd', 'pmos', 'y_high')
  well_low      = template_length.call('nwell', 'y_low')
  bands = [
    ['n', [substrate_top + rule.call('Gat.d') + rule.call('Gat.c'), tie_psd_top + rule.call('pSD.j')].max,
     well_low - rule.call('NW.d')],
    ['p', well_low + rule.call('NW.c'),
     [well_bottom - rule.call('Gat.d') - rule.call('Gat.c'), pmos_psd_top - rule.call('pSD.i')].min]
  ]
end

# Rails and tie strips, as (net, y) and (low, high, end length or nil)
listed = lambda do |*keys|
  value = template_value.call(*keys)
  fail_with("cell template #{keys.join('.')} is not a list of entries") unless
    value.is_a?(Array) && !value.empty? && value.all? { |entry| entry.is_a?(Hash) }
  value
end
length_of = lambda do |entry, key, where|
  fail_with("cell template #{where} has no length #{key}") unless entry[key].is_a?(Numeric)
  nm(entry[key])
end
if double
  rail_lines = listed.call('rail', 'rails').map do |r|
    fail_with("cell template rail.rails has an entry without a net") unless r['net'].is_a?(String)
    [r['net'], length_of.call(r, 'y', 'rail.rails')]
  end
  end_length = template_length.call('ties', 'end_length')
  tie_strips = listed.call('ties', 'strips').map do |t|
    fail_with("cell template ties.strips has the span #{t['span'].inspect}, not full or ends") unless
      %w[full ends].include?(t['span'])
    [length_of.call(t, 'activ_y_low', 'ties.strips'), length_of.call(t, 'activ_y_high', 'ties.strips'),
     t['span'] == 'ends' ? end_length : nil]
  end
else
  rail_lines = [['VSS', template_length.call('rail', 'vss_y')], ['VDD', template_length.call('rail', 'vdd_y')]]
  tie_strips = %w[substrate well].map do |kind|
    [template_length.call('ties', kind, 'activ_y_low'), template_length.call('ties', kind, 'activ_y_high'), nil]
  end
end
rail_half = template_length.call('rail', 'width') / 2

# ======================================================================
# Routing tracks
# ======================================================================

number = /\A-?(\d+\.?\d*|\.\d+)\z/
options = %w[-x_offset -x_pitch -y_offset -y_pitch]
tracks = {}
tracks_text.each_line.with_index(1) do |line, line_number|
  words = line.split
  next if words.empty? || words[0].start_with?('#')

  where = "#{$tracks} line #{line_number}"
  unless words[0] == 'make_tracks' && words.size == 2 + 2 * options.size && words[1] =~ /\A\w+\z/
    fail_with("#{where} is not a make_tracks line: #{line.strip}")
  end
  values = {}
  words[2..].each_slice(2) do |option, value|
    fail_with("#{where} has the unknown option #{option}") unless options.include?(option)
    fail_with("#{where} gives #{option} twice") if values.key?(option)
    fail_with("#{where} gives #{option} the value #{value}, not a number") unless value =~ number
    length = value.to_f * 1000.0
    fail_with("#{where} gives #{option} #{value} um, off the #{grid} nm grid") unless
      (length - length.round).abs < 1e-6 && length.round % grid == 0
    values[option] = length.round
  end
  %w[-x_pitch -y_pitch].each do |option|
    fail_with("#{where} gives #{option} #{values[option] / 1000.0} um, not above 0") unless values[option] > 0
  end
  fail_with("#{where} repeats the tracks of #{words[1]}") if tracks.key?(words[1])
  tracks[words[1]] = values
end
%w[Metal1 Metal2].each { |name| fail_with("#{$tracks} has no make_tracks line for #{name}") unless tracks[name] }

# Metal1 runs along x on tracks spaced in y, Metal2 along y on tracks spaced in x
m1_offset = tracks['Metal1']['-y_offset']
m1_pitch  = tracks['Metal1']['-y_pitch']
m2_offset = tracks['Metal2']['-x_offset']
m2_pitch  = tracks['Metal2']['-x_pitch']

# ======================================================================
# Placement phases
# ======================================================================

# A site offset of lcm(site, Metal2 pitch) and a row offset of lcm(row, Metal1
# pitch) bring the tracks back to the same place in the cell.
x_phases = site_width.lcm(m2_pitch) / site_width
# A double-height cell is swept over the row phases of a single row, so a
# block whose even rows start off the Metal1 track origin is covered too.
row_step = double ? template_length.call('row', 'site', 'height') : row_height
row_phases = row_step.lcm(m1_pitch) / row_step
orientations = { 'N' => [false, false], 'FS' => [false, true], 'FN' => [true, false], 'S' => [true, true] }
phases = []
x_phases.times do |sites|
  row_phases.times do |row|
    orientations.each do |name, (mirror_x, mirror_y)|
      phases << { 'name' => "x#{sites} r#{row} #{name}", 'x0' => sites * site_width, 'y0' => row * row_step,
                  'mirror_x' => mirror_x, 'mirror_y' => mirror_y }
    end
  end
end

# ======================================================================
# Layout
# ======================================================================

layout = RBA::Layout.new
begin
  layout.read($gds)
rescue StandardError => error
  fail_with("cannot read the GDS #{$gds}: #{error.message.lines.first.to_s.strip}")
end
fail_with("#{$gds} holds #{layout.top_cells.size} top cells") unless layout.top_cells.size == 1
cell = layout.top_cell
fail_with("#{$gds} is drawn on a #{layout.dbu} um database unit, not 0.001") unless (layout.dbu - 0.001).abs < 1e-9
fail_with("plan #{$plan} is for #{plan['cell'].inspect}, not #{cell.name}") unless plan['cell'] == cell.name

layer_region = lambda do |key|
  number, datatype = template_value.call('layers', key)
  index = layout.find_layer(number, datatype)
  index.nil? ? RBA::Region.new : RBA::Region.new(cell.begin_shapes_rec(index))
end

metal1 = layer_region.call('Metal1').merged
metal1_pins = layer_region.call(template_value.call('pins', 'layer')).merged
via1 = layer_region.call('Via1').merged
metal2 = layer_region.call('Metal2').merged
activ = layer_region.call('Activ').merged
boundary = layer_region.call(template_value.call('boundary', 'layer'))
fail_with("#{$gds} has no #{template_value.call('boundary', 'layer')} shape") if boundary.is_empty?
width = boundary.bbox.width
height = boundary.bbox.height
fail_with("#{$gds} is #{height / 1000.0} um high, the template's site #{row_height / 1000.0} um") unless
  height == row_height
fail_with("plan #{$plan} spans #{plan['rows'].inspect} rows, the template #{double ? 2 : 1}") unless
  plan['rows'] == (double ? 2 : 1)

# signal pins by label
labels = {}
text_index = layout.find_layer(*template_value.call('layers', template_value.call('pins', 'text')))
unless text_index.nil?
  cell.shapes(text_index).each do |shape|
    next unless shape.is_text?
    (labels[shape.text.string] ||= []) << shape.text.trans.disp
  end
end
labels.delete('VDD')
labels.delete('VSS')
fail_with("#{$gds} has no signal pin labels") if labels.empty?

pins = {}
labels.sort.each do |name, points|
  pieces = []
  points.each do |point|
    probe = RBA::Region.new(RBA::Box.new(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    shape = metal1_pins.interacting(probe)
    fail_with("label #{name} is not on a Metal1 pin shape") if shape.is_empty?
    piece = (shape & metal1).merged
    fail_with("the pin shape of #{name} has no Metal1 under it") if piece.is_empty?
    pieces << piece unless pieces.any? { |known| (known ^ piece).is_empty? }
  end
  pins[name] = pieces
end

# The net of a pin reaches through Via1 and Metal2, such as the join of a
# repeated input, so its own metal is never counted as another net.
def net_of(pieces, metal1, via1, metal2)
  own1 = metal1.interacting(pieces.inject(RBA::Region.new) { |sum, piece| sum + piece })
  own2 = RBA::Region.new
  loop do
    own2 = metal2.interacting(via1.interacting(own1))
    grown = metal1.interacting(via1.interacting(own2)) + own1
    break if grown.merged.count == own1.merged.count && (grown.merged ^ own1).is_empty?
    own1 = grown.merged
  end
  [own1, own2]
end

def boxes_of(region)
  region.decompose_trapezoids(RBA::Polygon::TD_simple).each.map(&:bbox)
end

def clear?(box, others, space)
  others.all? do |other|
    dx = [other.left - box.right, box.left - other.right, 0].max
    dy = [other.bottom - box.top, box.bottom - other.top, 0].max
    dx * dx + dy * dy >= space * space
  end
end

# ======================================================================
# Access points
# ======================================================================

# Each enclosure takes its end cap on one pair of opposite sides. Both
# choices are tried, for Metal1 and Metal2 apart.
def landings(x, y, via, grid, side, endcap, least)
  x0 = x - low(via, grid)
  y0 = y - low(via, grid)
  [[endcap, side], [side, endcap]].map do |across, along|
    grow_x = [across, (least - via + 1) / 2].max
    grow_y = [along, (least - via + 1) / 2].max
    RBA::Box.new(x0 - grow_x, y0 - grow_y, x0 + via + grow_x, y0 + via + grow_y)
  end
end

metal2_access = lambda do |piece, x, other1, other2|
  box = piece.bbox
  y = (box.bottom / grid) * grid
  while y <= box.top
    metal1_ok = landings(x, y, via, grid, via_encl, via_endcap, 0).any? do |land|
      (RBA::Region.new(land) - piece).is_empty? && clear?(land, other1, m1_space)
    end
    metal2_ok = metal1_ok && landings(x, y, via, grid, m2_encl, m2_endcap, m2_width).any? do |land|
      clear?(land, other2, m2_space)
    end
    return true if metal2_ok
    y += grid
  end
  false
end

metal1_access = lambda do |piece, y|
  box = piece.bbox
  x = (box.left / grid) * grid
  while x <= box.right
    square = RBA::Box.new(x - low(m1_width, grid), y - low(m1_width, grid),
                          x - low(m1_width, grid) + m1_width, y - low(m1_width, grid) + m1_width)
    return true if (RBA::Region.new(square) - piece).is_empty?
    x += grid
  end
  false
end

# Track positions in cell coordinates between low and high for one phase.
# The boundary's lower left corner (start) sits on the site or row origin.
def positions(low_end, high_end, start, origin, size, mirror, offset, pitch)
  low_end -= start
  high_end -= start
  die_low, die_high = mirror ? [origin + size - high_end, origin + size - low_end] : [origin + low_end, origin + high_end]
  first = -((offset - die_low) / pitch)
  last = (die_high - offset) / pitch
  (first..last).map do |index|
    die = offset + index * pitch
    start + (mirror ? origin + size - die : die - origin)
  end
end

results = {}
failures = []
pins.each do |name, pieces|
  own1, own2 = net_of(pieces, metal1, via1, metal2)
  other1 = boxes_of(metal1 - own1)
  other2 = boxes_of(metal2 - own2)
  memo2 = {}
  memo1 = {}
  counts2 = []
  counts1 = []
  phases.each do |phase|
    count2 = 0
    count1 = 0
    pieces.each_with_index do |piece, index|
      box = piece.bbox
      positions(box.left, box.right, boundary.bbox.left, phase['x0'], width, phase['mirror_x'], m2_offset, m2_pitch).each do |x|
        key = [index, x]
        memo2[key] = metal2_access.call(piece, x, other1, other2) unless memo2.key?(key)
        count2 += 1 if memo2[key]
      end
      positions(box.bottom, box.top, boundary.bbox.bottom, phase['y0'], height, phase['mirror_y'], m1_offset, m1_pitch).each do |y|
        key = [index, y]
        memo1[key] = metal1_access.call(piece, y) unless memo1.key?(key)
        count1 += 1 if memo1[key]
      end
    end
    counts2 << count2
    counts1 << count1
  end

  least = counts2.min
  least_phase = phases[counts2.index(least)]['name']
  share = counts1.count(&:positive?).to_f / phases.size
  results[name] = {
    'metal2_least' => least,
    'least_phase' => least_phase,
    'metal1_share' => share.round(4),
    'metal1_goal_met' => share >= 0.5,
    'metal2_counts' => counts2,
    'metal1_counts' => counts1
  }
  next unless least.zero?

  missing = counts2.count(&:zero?)
  failures << "pin #{name} has no Metal2 access point in #{missing} of #{phases.size} phases, first #{least_phase}"
end

# ======================================================================
# Diffusion breaks and Metal2
# ======================================================================

planned = plan['breaks']
unless planned.is_a?(Hash) && %w[n p].all? { |side| planned[side].is_a?(Integer) }
  fail_with("plan #{$plan} has no breaks {\"n\": .., \"p\": ..}")
end
copies = plan.fetch('copies', { 'n' => 1, 'p' => 1 })
frame = boundary.bbox
drawn = {}
seen = Hash.new(0)
bands.each do |side, bottom, top|
  seen[side] += 1
  band = RBA::Region.new(RBA::Box.new(frame.left, frame.bottom + bottom, frame.right, frame.bottom + top))
  pieces = activ.interacting(band).count
  where = double ? " at #{bottom / 1000.0} um" : ''

  # a network drawn once in a double-height cell leaves its upper band empty
  if seen[side] > copies.fetch(side, 1)
    failures << "#{side}MOS band#{where} holds Activ, but the plan draws that network once" unless pieces.zero?
    next
  end
  fail_with("no Activ in the #{side}MOS band#{where}") if pieces.zero?
  count = pieces - 1
  drawn[side] = [drawn.fetch(side, 0), count].max
  next if count == planned[side]

  failures << "#{side}MOS breaks#{where}: #{count} drawn, #{planned[side]} in the plan"
end

# Contacts under a rail lie on its tie strip, never on a transistor's diffusion
ties = RBA::Region.new
tie_strips.each do |low_y, high_y, length|
  if length.nil?
    ties.insert(RBA::Box.new(frame.left, frame.bottom + low_y, frame.right, frame.bottom + high_y))
  else
    ties.insert(RBA::Box.new(frame.left, frame.bottom + low_y, frame.left + length, frame.bottom + high_y))
    ties.insert(RBA::Box.new(frame.right - length, frame.bottom + low_y, frame.right, frame.bottom + high_y))
  end
end
contacts = layer_region.call('Cont')
under_rails = 0
rail_lines.each do |net, y|
  rail = RBA::Region.new(RBA::Box.new(frame.left, frame.bottom + y - rail_half, frame.right, frame.bottom + y + rail_half))
  contacts.interacting(rail).each do |polygon|
    next if (RBA::Region.new(polygon) - ties).is_empty?

    under_rails += 1
    centre = polygon.bbox.center
    failures << format('contact at %.3f %.3f um lies under the %s rail off its tie', centre.x / 1000.0,
                       centre.y / 1000.0, net)
  end
end

# ======================================================================
# Report
# ======================================================================

def emit(value, indent = '')
  return JSON.generate(value) unless value.is_a?(Hash)

  inner = indent + '  '
  lines = value.map { |key, item| "#{inner}#{JSON.generate(key)}: #{emit(item, inner)}" }
  "{\n#{lines.join(",\n")}\n#{indent}}"
end

report = {
  'generator' => 'klayout -b -r layout/qa.rb',
  'cell' => cell.name,
  'tracks' => { 'file' => File.expand_path($tracks),
                'Metal1' => { 'y_offset' => m1_offset / 1000.0, 'y_pitch' => m1_pitch / 1000.0 },
                'Metal2' => { 'x_offset' => m2_offset / 1000.0, 'x_pitch' => m2_pitch / 1000.0 } },
  'phases' => phases.map { |phase| phase['name'] },
  'pins' => results,
  'breaks' => { 'drawn' => drawn, 'plan' => { 'n' => planned['n'], 'p' => planned['p'] } },
  'metal2_shapes' => metal2.count,
  'contacts_under_rails' => under_rails,
  'pass' => failures.empty?,
  'failures' => failures
}
text = emit(report).sub("{\n  ", '{') + "\n"
begin
  File.write($out, text)
rescue SystemCallError => error
  fail_with("cannot write #{$out}: #{error.message}")
end

failures.each { |failure| STDERR.puts("qa: #{cell.name}: #{failure}") }
exit(failures.empty? ? 0 : 1)
