# Guard-ring ties on IHP SG13G2: every ptap ring on a ground net, every ntap ring on a supply net.
#
#   klayout -b -r decks/ring_ties.lvs -rd input=LIB.gds [-rd cells=A,B] [-rd supplies=TABLE.csv]
#           [-rd report=OUT.lyrdb] [-rd counts=OUT.txt]
#
# Each top cell (or each cell named in cells) is extracted flat from the tie diffusion up through
# the metal stack. A net's names are the labels found on it. The ground and supply names of each
# ring type come from supplies (decks/ring_supplies.csv unless given).

deck_dir = File.expand_path(File.dirname(__FILE__))
load File.join(deck_dir, 'nets.rb')

supplies_path = $supplies || File.join(deck_dir, 'ring_supplies.csv')
$input || raise('no input layout: give -rd input=LIB.gds')
File.file?($input) || raise("no layout at #{$input}")
report_path = $report || File.basename($input, '.*') + '_ring_ties.lyrdb'
counts_path = $counts || File.basename($input, '.*') + '_ring_ties.txt'

tie_names = read_supplies(supplies_path)
other = { 'ptap' => 'ntap', 'ntap' => 'ptap' }

library = RBA::Layout.new
library.read($input)
names = $cells ? $cells.split(',') : library.top_cells.map(&:name).sort
names.empty? && raise("#{$input} has no top cell")
names.each { |name| library.cell(name) || raise("#{$input} has no cell #{name}") }

report = RBA::ReportDatabase.new('ring_ties')
report.description = "Guard-ring ties on #{File.basename($input)}"
report.original_file = $input
categories = {
  'not_tied' => 'Guard ring on a net that carries no ground or supply name',
  'wrong_supply' => 'ptap ring on a net without a ground name or with a supply name, or ntap ring the other way round'
}.to_h do |name, text|
  category = report.create_category(name)
  category.description = text
  [name, category]
end

counts = []

names.each do |name|
  top = library.cell(name)
  shapes = ->(layer, datatype) { RBA::Region.new(top.begin_shapes_rec(library.layer(layer, datatype))) }
  l2n = RBA::LayoutToNetlist.new(name, library.dbu)

  # ties by implant and well, as the kit's LVS derives them
  activ = shapes.(1, 0)
  gatpoly = shapes.(5, 0)
  psd = shapes.(14, 0)
  nwell = shapes.(31, 0)
  rings = {
    'ptap' => ((activ & psd) - nwell) - gatpoly,
    'ntap' => ((activ - psd) & nwell) - gatpoly
  }
  rings.each { |ring, region| l2n.register(region, ring) }

  # contact and the metal stack
  cont, metals, = metal_stack(l2n, shapes)
  rings.each_value { |region| l2n.connect(region) }
  rings.each_value { |region| l2n.connect(region, cont) }
  l2n.extract_netlist

  # the names on each net
  labels = labels_by_net(l2n, library, top, metals)

  cell = report.create_cell(name)
  checked = 0
  circuit = l2n.netlist.circuit_by_name(name)
  (circuit ? circuit.each_net.to_a : []).each do |net|
    on_net = labels[net.cluster_id].map(&:first).uniq
    rings.each do |ring, region|
      pieces = l2n.shapes_of_net(net, region, true).merged
      pieces.is_empty? && next
      checked += pieces.count
      own = on_net & tie_names[ring]
      foreign = on_net & tie_names[other[ring]]
      fault = if own.empty? && foreign.empty?
                'not_tied'
              elsif own.empty? || !foreign.empty?
                'wrong_supply'
              end
      fault || next
      pieces.each do |polygon|
        item = report.create_item(cell.rdb_id, categories[fault].rdb_id)
        item.add_value(polygon.to_dtype(library.dbu))
        item.add_value("#{ring} ring on a net named #{on_net.empty? ? 'nothing' : on_net.sort.join(' ')}")
      end
    end
  end

  counts << "#{name} rings #{rings.values.sum(&:count)} checked #{checked}"
end

report.save(report_path)
File.write(counts_path, counts.join("\n") + "\n")
