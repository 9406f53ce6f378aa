# Guard-ring ties on IHP SG13G2: every ptap ring on a ground net, every ntap ring on a supply net.
#
#   klayout -b -r decks/ring_ties.lvs -rd input=LIB.gds [-rd cells=A,B] [-rd supplies=TABLE.csv]
#           [-rd report=OUT.lyrdb] [-rd counts=OUT.txt]
#
# Each top cell (or each cell named in cells) is extracted flat from the tie diffusion up through
# the metal stack. A net's names are the labels found on it. The ground and supply names of each
# ring type come from supplies (decks/ring_supplies.csv unless given).

require 'csv'

deck_dir = File.expand_path(File.dirname(__FILE__))
supplies_path = $supplies || File.join(deck_dir, 'ring_supplies.csv')
$input || raise('no input layout: give -rd input=LIB.gds')
File.file?($input) || raise("no layout at #{$input}")
report_path = $report || File.basename($input, '.*') + '_ring_ties.lyrdb'
counts_path = $counts || File.basename($input, '.*') + '_ring_ties.txt'

# ring type to the names that tie it
def read_supplies(path)
  File.file?(path) || raise("no supply table at #{path}")
  table = CSV.read(path)
  table.first == %w[ring net] || raise("#{path}: header is #{table.first.inspect}")
  names = { 'ptap' => [], 'ntap' => [] }
  table.drop(1).each_with_index do |row, index|
    where = "#{path} line #{index + 2}"
    row.size == 2 || raise("#{where}: #{row.size} fields, not 2")
    ring, net = row.map { |field| field.to_s.strip }
    names.key?(ring) || raise("#{where}: ring type #{ring.inspect} is neither ptap nor ntap")
    net.empty? && raise("#{where}: no net name")
    names.values.flatten.include?(net) && raise("#{where}: #{net} is named twice")
    names[ring] << net
  end
  names.each { |ring, nets| nets.empty? && raise("#{path} names no net for #{ring} rings") }
  names
end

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

# kit layers: metal drawing and pin, and the label layer of each metal
METALS = [[8, 'Metal1'], [10, 'Metal2'], [30, 'Metal3'], [50, 'Metal4'], [67, 'Metal5'],
          [126, 'TopMetal1'], [134, 'TopMetal2']].freeze
VIAS = [19, 29, 49, 66, 125, 133].freeze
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
  cont = shapes.(6, 0)
  l2n.register(cont, 'Cont')
  metals = METALS.map do |layer, metal|
    region = shapes.(layer, 0) + shapes.(layer, 2)
    l2n.register(region, metal)
    region
  end
  vias = VIAS.each_with_index.map do |layer, index|
    region = shapes.(layer, 0)
    l2n.register(region, "via#{index + 1}")
    region
  end

  (rings.values + [cont] + metals + vias).each { |region| l2n.connect(region) }
  rings.each_value { |region| l2n.connect(region, cont) }
  l2n.connect(cont, metals[0])
  vias.each_with_index do |via, index|
    l2n.connect(metals[index], via)
    l2n.connect(via, metals[index + 1])
  end
  l2n.extract_netlist

  # the names on each net, from every label that lands on metal
  labels = Hash.new { |hash, key| hash[key] = [] }
  METALS.each_with_index do |(layer, _), index|
    top.begin_shapes_rec(library.layer(layer, 25)).each do |found|
      found.shape.is_text? || next
      at = found.trans * found.shape.text.trans.disp
      net = l2n.probe_net(metals[index], RBA::Point.new(at.x, at.y))
      net && labels[net.cluster_id] << found.shape.text.string
    end
  end

  cell = report.create_cell(name)
  checked = 0
  circuit = l2n.netlist.circuit_by_name(name)
  (circuit ? circuit.each_net.to_a : []).each do |net|
    on_net = labels[net.cluster_id].uniq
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
