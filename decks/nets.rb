# Net tracing shared by ring_ties.lvs and power_clock.lvs: the kit's metal stack, the name tables
# and the labels found on each net.

require 'csv'

# kit layers: metal drawing and pin, with the label purpose of each metal. The GUI loads this file again
# on every run, so each constant is set once.
METALS = [[8, 'Metal1'], [10, 'Metal2'], [30, 'Metal3'], [50, 'Metal4'], [67, 'Metal5'],
          [126, 'TopMetal1'], [134, 'TopMetal2']].freeze unless defined?(METALS)
VIAS = [19, 29, 49, 66, 125, 133].freeze unless defined?(VIAS)
LABEL_PURPOSE = 25 unless defined?(LABEL_PURPOSE)

# [kind, net] rows of a two-column name table, each net once and each kind one of kinds
def read_names(path, what, header, kinds)
  File.file?(path) || raise("no #{what} table at #{path}")
  table = CSV.read(path)
  table.first == header || raise("#{path}: header is #{table.first.inspect}")
  rows = table.drop(1).each_with_index.map do |row, index|
    where = "#{path} line #{index + 2}"
    row.size == 2 || raise("#{where}: #{row.size} fields, not 2")
    fields = row.map { |field| field.to_s.strip }
    net = fields[header.index('net')]
    kind = fields[1 - header.index('net')]
    kinds.include?(kind) || raise("#{where}: #{header[1 - header.index('net')]} #{kind.inspect} is neither #{kinds.join(' nor ')}")
    net.empty? && raise("#{where}: no net name")
    [kind, net]
  end
  rows.map(&:last).tally.each { |net, count| count > 1 && raise("#{path}: #{net} is named twice") }
  rows
end

# ring type to the names that tie it
def read_supplies(path)
  rows = read_names(path, 'supply', %w[ring net], %w[ptap ntap])
  names = %w[ptap ntap].to_h { |ring| [ring, rows.select { |kind, _| kind == ring }.map(&:last)] }
  names.each { |ring, nets| nets.empty? && raise("#{path} names no net for #{ring} rings") }
  names
end

# power-clock names
def read_clocks(path)
  names = read_names(path, 'power-clock', %w[net where], %w[cell block]).map(&:last)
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

# Every label on a net, by net: cluster id -> [[name, in top cell?, point, in scope?]]. Labels on the label
# purpose of a metal name that metal; a text on the TEXT layer (63/0), where the kit's PCells put names such
# as TIE, names the first of metals and then extra conductors found under it. A label inside a subcell is
# placed through its instance path; a label that lands on nothing is left out, so callers count.
TEXT_LAYER = [63, 0].freeze unless defined?(TEXT_LAYER)

def labels_by_net(l2n, library, top, metals, patterns = ['*'], extra = [])
  labels = Hash.new { |hash, key| hash[key] = [] }
  sources = METALS.each_with_index.map { |(layer, _), index| [[layer, LABEL_PURPOSE], [metals[index]]] }
  sources << [TEXT_LAYER, metals + extra]
  sources.each do |(layer, datatype), conductors|
    index = library.find_layer(layer, datatype)
    index || next
    place = ->(found) { (found.trans * found.shape.text.trans).disp }
    scoped = {}
    unless every_cell?(patterns)
      scoped_iterator(library, top, index, patterns).each do |found|
        found.shape.is_text? && scoped[[found.shape.text.string, place.(found).to_s]] = true
      end
    end
    top.begin_shapes_rec(index).each do |found|
      found.shape.is_text? || next
      at = place.(found)
      point = RBA::Point.new(at.x, at.y)
      net = conductors.lazy.map { |conductor| l2n.probe_net(conductor, point) }.find(&:itself)
      net || next
      in_scope = every_cell?(patterns) || scoped.key?([found.shape.text.string, at.to_s])
      labels[net.cluster_id] << [found.shape.text.string, found.path.empty?, point, in_scope]
    end
  end
  labels
end
