# Guard rings, ring gaps, diffusion spacing and thick oxide on IHP SG13G2 thick-oxide rows.
#
#   klayout -b -r decks/guard_ring.drc -rd input=LIB.gds [-rd cells=A,B] [-rd rules=TABLE.csv]
#           [-rd report=OUT.lyrdb] [-rd counts=OUT.txt]
#
# Each top cell (or each cell named in cells) is checked flat on its own. Markers go to one
# report database with a cell per layout cell; counts gets one line per cell with the rings,
# gates and N+/P+ diffusion pairs that were checked.

require 'csv'

deck_dir = File.expand_path(File.dirname(__FILE__))
rules_path = $rules || File.join(deck_dir, '..', 'rules', 'kahv_rules.csv')
$input || raise('no input layout: give -rd input=LIB.gds')
File.file?($input) || raise("no layout at #{$input}")
report_path = $report || File.basename($input, '.*') + '_guard_ring.lyrdb'
counts_path = $counts || File.basename($input, '.*') + '_guard_ring.txt'

# rule table, by name
def read_rules(path)
  File.file?(path) || raise("no rule table at #{path}")
  table = CSV.read(path)
  table.first == %w[name value_um source note] || raise("#{path}: header is #{table.first.inspect}")
  rules = {}
  table.drop(1).each_with_index do |row, index|
    where = "#{path} line #{index + 2}"
    row.size == 4 || raise("#{where}: #{row.size} fields, not 4")
    name = row[0].to_s.strip
    name.empty? && raise("#{where}: no name")
    rules.key?(name) && raise("#{where}: #{name} twice")
    value = Float(row[1].to_s.strip, exception: false)
    (value && value.finite? && value >= 0) || raise("#{where}: #{name} value #{row[1].inspect} is not a size")
    rules[name] = value
  end
  rules
end

rules = read_rules(rules_path)
rule = ->(name) { rules.fetch(name) { raise("#{rules_path} has no #{name}") } }
gate_gap = rule.('ring.gate_gap')
diffusion_gap = rule.('ring.diffusion_gap')

library = RBA::Layout.new
library.read($input)
names = $cells ? $cells.split(',') : library.top_cells.map(&:name).sort
names.empty? && raise("#{$input} has no top cell")
names.each { |name| library.cell(name) || raise("#{$input} has no cell #{name}") }

report = RBA::ReportDatabase.new('guard_ring')
report.description = "Guard rings, gaps and thick oxide on #{File.basename($input)}"
report.original_file = $input
categories = {
  'open_ring' => 'Device not inside the hole of a closed guard ring of its type',
  'gate_gap' => "Gate closer than ring.gate_gap (#{gate_gap} um) to its ring",
  'diffusion_gap' => "N+ and P+ Activ closer than ring.diffusion_gap (#{diffusion_gap} um), butted ties aside",
  'no_thick_oxide' => 'Gate not under ThickGateOx'
}.to_h do |name, text|
  category = report.create_category(name)
  category.description = text
  [name, category]
end
to_um = RBA::CplxTrans.new(library.dbu)
counts = []

names.each do |name|
  src = source($input, name)

  # kit layers
  activ = src.input(1, 0)
  gatpoly = src.input(5, 0)
  psd = src.input(14, 0)
  nwell = src.input(31, 0)
  thick_oxide = src.input(44, 0)

  # diffusion by implant, as the kit's LVS sees it
  nactiv = activ - psd
  pactiv = activ & psd
  gate = gatpoly & activ
  ngate = gate & nactiv
  pgate = gate & pactiv
  ptap = (pactiv - nwell) - gatpoly
  ntap = (nactiv & nwell) - gatpoly
  ndevice = nactiv.interacting(ngate)
  pdevice = pactiv.interacting(pgate)

  # each device in the hole of a closed ring of its type; a solid tie band is no ring to check
  open_ring = ndevice.not_inside(ptap.holes) + pdevice.not_inside(ntap.holes)

  # gates to their own ring
  gate_close = ngate.separation(ptap, gate_gap) + pgate.separation(ntap, gate_gap)

  # Opposite implants meeting inside one Activ shape are a butted tie, seen here as a pair at
  # distance zero, so those pairs are dropped.
  diffusion_close = nactiv.separation(pactiv, diffusion_gap).data.each.select { |pair| pair.distance > 0 }

  # thick oxide over every gate
  thin = gate.not_inside(thick_oxide)

  cell = report.create_cell(name)
  report.create_items(cell.rdb_id, categories['open_ring'].rdb_id, to_um, open_ring.data)
  report.create_items(cell.rdb_id, categories['gate_gap'].rdb_id, to_um, gate_close.data)
  report.create_items(cell.rdb_id, categories['diffusion_gap'].rdb_id, to_um, RBA::EdgePairs.new(diffusion_close))
  report.create_items(cell.rdb_id, categories['no_thick_oxide'].rdb_id, to_um, thin.data)

  counts << "#{name} rings #{ptap.count + ntap.count} gates #{gate.count} pairs #{nactiv.count * pactiv.count}"
end

report.save(report_path)
File.write(counts_path, counts.join("\n") + "\n")
