# Net tracing shared by ring_ties.lvs and power_clock.lvs: the kit's metal stack, the name tables
# and the labels found on each net.

require 'csv'

# kit layers: metal drawing and pin, with the label purpose of each metal
METALS = [[8, 'Metal1'], [10, 'Metal2'], [30, 'Metal3'], [50, 'Metal4'], [67, 'Metal5'],
          [126, 'TopMetal1'], [134, 'TopMetal2']].freeze
VIAS = [19, 29, 49, 66, 125, 133].freeze
LABEL_PURPOSE = 25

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

# power-clock names, with where each is used
def read_clocks(path)
  File.file?(path) || raise("no power-clock table at #{path}")
  table = CSV.read(path)
  table.first == %w[net where] || raise("#{path}: header is #{table.first.inspect}")
  names = []
  table.drop(1).each_with_index do |row, index|
    where = "#{path} line #{index + 2}"
    row.size == 2 || raise("#{where}: #{row.size} fields, not 2")
    net, use = row.map { |field| field.to_s.strip }
    net.empty? && raise("#{where}: no net name")
    %w[cell block].include?(use) || raise("#{where}: use #{use.inspect} is neither cell nor block")
    names.include?(net) && raise("#{where}: #{net} is named twice")
    names << net
  end
  names.empty? && raise("#{path} names no power clock")
  names
end

# Cont, the metals and the vias registered and joined; shapes is a (layer, datatype) -> Region lookup
def metal_stack(l2n, shapes)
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
  ([cont] + metals + vias).each { |region| l2n.connect(region) }
  l2n.connect(cont, metals[0])
  vias.each_with_index do |via, index|
    l2n.connect(metals[index], via)
    l2n.connect(via, metals[index + 1])
  end
  [cont, metals, vias]
end

# Every label on metal, by net: cluster id -> [[name, in top cell?, point]]. A label inside a subcell
# is placed through its instance path; a label that lands on no metal is left out, so callers count.
def labels_by_net(l2n, library, top, metals)
  labels = Hash.new { |hash, key| hash[key] = [] }
  METALS.each_with_index do |(layer, _), index|
    top.begin_shapes_rec(library.layer(layer, LABEL_PURPOSE)).each do |found|
      found.shape.is_text? || next
      at = (found.trans * found.shape.text.trans).disp
      point = RBA::Point.new(at.x, at.y)
      net = l2n.probe_net(metals[index], point)
      net && labels[net.cluster_id] << [found.shape.text.string, found.path.empty?, point]
    end
  end
  labels
end
