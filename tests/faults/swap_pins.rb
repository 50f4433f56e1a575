# deliberate test bug: oa211oi_d_a_swapped
# Exchanges the D and A pin labels in a copy of the built GDS of
# us_oa211oi_1, so the layout no longer matches its schematic. The sign-off
# check lvs must fail.
# klayout -b -r tests/faults/swap_pins.rb -rd gds=build/gds/us_oa211oi_1.gds

def fail_with(message)
  STDERR.puts("swap_pins: #{message}")
  exit(2)
end

fail_with('missing -rd gds=...') unless $gds
fail_with("no GDS at #{$gds}") unless File.file?($gds)

layout = RBA::Layout.new
layout.read($gds)
swap = { 'D' => 'A', 'A' => 'D' }
swapped = Hash.new(0)

layout.each_cell do |cell|
  layout.layer_indexes.each do |index|
    cell.shapes(index).each do |shape|
      next unless shape.is_text? && swap.key?(shape.text_string)
      swapped[shape.text_string] += 1
      shape.text_string = swap[shape.text_string]
    end
  end
end

# a copy with one of the two labels missing would not test the swap
fail_with("labels found: #{swapped}, need both D and A") unless swapped['D'] > 0 && swapped['A'] > 0
layout.write($gds)
puts("swap_pins: exchanged #{swapped['D']} D and #{swapped['A']} A labels in #{$gds}")
