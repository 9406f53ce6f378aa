# Power-clock isolation on IHP SG13G2: no power-clock net may reach a supply, a rail or another power clock.
#
#   klayout -b -r decks/power_clock.lvs -rd input=LIB.gds [-rd cells=A,B] [-rd clocks=TABLE.csv]
#           [-rd supplies=TABLE.csv] [-rd report=OUT.lyrdb] [-rd counts=OUT.txt]
#
# Each top cell (or each cell named in cells) is extracted flat through diffusion, GatPoly, Cont and
# the metal stack, so a join on any layer counts. The power-clock names come from clocks
# (decks/power_clocks.csv unless given), the supply names from supplies (decks/ring_supplies.csv).

deck_dir = File.expand_path(File.dirname(__FILE__))
load File.join(deck_dir, 'nets.rb')

clocks_path = $clocks || File.join(deck_dir, 'power_clocks.csv')
supplies_path = $supplies || File.join(deck_dir, 'ring_supplies.csv')
$input || raise('no input layout: give -rd input=LIB.gds')
File.file?($input) || raise("no layout at #{$input}")
report_path = $report || File.basename($input, '.*') + '_power_clock.lyrdb'
counts_path = $counts || File.basename($input, '.*') + '_power_clock.txt'

clock_names = read_clocks(clocks_path)
supply_names = read_supplies(supplies_path).values.flatten
(clock_names & supply_names).empty? || raise("#{(clock_names & supply_names).join(', ')} is both a power clock and a supply")

library = RBA::Layout.new
library.read($input)
names = $cells ? $cells.split(',') : library.top_cells.map(&:name).sort
names.empty? && raise("#{$input} has no top cell")
names.each { |name| library.cell(name) || raise("#{$input} has no cell #{name}") }

report = RBA::ReportDatabase.new('power_clock')
report.description = "Power-clock isolation on #{File.basename($input)}"
report.original_file = $input
categories = {
  'to_supply' => 'Power-clock net that also carries a supply name',
  'to_rail' => 'Power-clock net that touches a tie or a Metal1 rail on the cell boundary',
  'to_clock' => 'Power-clock net that carries a second power-clock name'
}.to_h do |name, text|
  category = report.create_category(name)
  category.description = text
  [name, category]
end

counts = []
marker = ->(point) { RBA::Box.new(point, point).enlarged(100, 100).to_dtype(library.dbu) }

names.each do |name|
  top = library.cell(name)
  shapes = ->(layer, datatype) { RBA::Region.new(top.begin_shapes_rec(library.layer(layer, datatype))) }
  l2n = RBA::LayoutToNetlist.new(name, library.dbu)

  # diffusion and poly, as the kit's LVS derives them
  activ = shapes.(1, 0)
  gatpoly = shapes.(5, 0)
  psd = shapes.(14, 0)
  nwell = shapes.(31, 0)
  n_active = (activ - psd) - gatpoly
  p_active = (activ & psd) - gatpoly
  conductors = {
    'ptap' => p_active - nwell,
    'ntap' => n_active & nwell,
    'nsd' => n_active - nwell,
    'psd' => p_active & nwell,
    'poly' => gatpoly
  }
  conductors.each { |kind, region| l2n.register(region, kind) }
  cont, metals, = metal_stack(l2n, shapes)
  conductors.each_value do |region|
    l2n.connect(region)
    l2n.connect(region, cont)
  end
  l2n.extract_netlist

  # Row rails: Metal1 across the lower or upper edge of the cell's own boundary
  rails = RBA::Region.new
  top.shapes(library.layer(189, 4)).each do |boundary|
    box = boundary.bbox
    [box.bottom, box.top].each { |y| rails.insert(RBA::Box.new(box.left, y - 1, box.right, y + 1)) }
  end
  rails = metals[0].interacting(rails)

  labels = labels_by_net(l2n, library, top, metals)
  cell = report.create_cell(name)
  landed = 0
  checked = 0
  circuit = l2n.netlist.circuit_by_name(name)
  (circuit ? circuit.each_net.to_a : []).each do |net|
    on_net = labels[net.cluster_id]
    clocks = on_net.select { |text, _, _| clock_names.include?(text) }
    clocks.empty? && next
    landed += clocks.size
    checked += 1

    # A block's own names lead; a subcell's PC under a block's PC0 is the same net.
    own = clocks.select { |_, in_top, _| in_top }
    named = (own.empty? ? clocks : own).uniq(&:first)
    found = []
    named.drop(1).each do |text, _, point|
      found << ['to_clock', marker.(point), "#{named.first.first} joined to #{text}"]
    end
    on_net.select { |text, _, _| supply_names.include?(text) }.uniq(&:first).each do |text, _, point|
      found << ['to_supply', marker.(point), "#{named.first.first} joined to #{text}"]
    end
    %w[ptap ntap].each do |kind|
      pieces = l2n.shapes_of_net(net, conductors[kind], true).merged
      pieces.is_empty? && next
      found << ['to_rail', pieces.bbox.to_dtype(library.dbu), "#{named.first.first} joined to #{kind == 'ntap' ? 'an' : 'a'} #{kind} tie"]
    end
    pieces = l2n.shapes_of_net(net, metals[0], true) & rails
    pieces.is_empty? || found << ['to_rail', pieces.bbox.to_dtype(library.dbu), "#{named.first.first} joined to a Metal1 rail"]

    found.each do |rule, box, text|
      item = report.create_item(cell.rdb_id, categories[rule].rdb_id)
      item.add_value(box)
      item.add_value(text)
    end
  end

  counts << "#{name} labels #{landed} nets #{checked}"
end

report.save(report_path)
File.write(counts_path, counts.join("\n") + "\n")
