# Guard rings, ring gaps, diffusion spacing and thick oxide on IHP SG13G2 thick-oxide rows.
#
#   klayout -b -r decks/guard_ring.drc -rd input=LIB.gds [-rd cells=A,B] [-rd scope=PATTERN,...]
#           [-rd rules=TABLE.csv] [-rd report=OUT.lyrdb] [-rd counts=OUT.txt]
#
# Each top cell (or each cell named in cells) is checked flat on its own. With a scope, only devices
# inside instances of cells whose names match a pattern are judged, against every tie of the layout.
# Without an input, the deck runs on the layout open in KLayout and shows its markers there.
# Exit status: 0 clean, 1 findings, 2 could not run.

require 'csv'

deck_dir = File.expand_path(File.dirname(__FILE__))
load File.join(deck_dir, 'deck.rb')

# Closing the ties by these reaches, smallest first, shuts gaps up to twice as wide; a larger reach would
# also fill the hole the device sits in.
GAP_REACHES = [50, 150, 300, 600].freeze unless defined?(GAP_REACHES)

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

# The gap of each open device's ring: closing the ties shuts narrow gaps, and the added pieces that border
# the hole around the device are where the ring is broken. [[device, [gaps]]]
def ring_gaps(devices, ties)
  closings = GAP_REACHES.map do |reach|
    closed = ties.sized(reach).sized(-reach)
    [closed - ties, closed.holes]
  end
  devices.each.map do |device|
    gaps = []
    closings.each do |added, holes|
      hole = holes.interacting(RBA::Region.new(device))
      hole.is_empty? && next
      gaps = added.interacting(hole).each.to_a
      break
    end
    [device, gaps]
  end
end

run_deck do
  rules_path = $rules || File.join(deck_dir, '..', 'rules', 'kahv_rules.csv')
  rules = read_rules(rules_path)
  rule = ->(name) { rules.fetch(name) { raise("#{rules_path} has no #{name}") } }
  gate_gap = rule.('ring.gate_gap')
  diffusion_gap = rule.('ring.diffusion_gap')
  patterns = deck_scope

  library, file, view = deck_layout
  names = deck_cells(library, file)
  base = File.basename(file.to_s.empty? ? 'layout' : file, '.*')
  report_path = $report || "#{base}_guard_ring.lyrdb"
  counts_path = $counts || "#{base}_guard_ring.txt"
  dbu = library.dbu
  gate_gap_dbu = (gate_gap / dbu).round
  diffusion_gap_dbu = (diffusion_gap / dbu).round

  report = RBA::ReportDatabase.new('guard_ring')
  report.description = "Guard rings, gaps and thick oxide on #{File.basename(file.to_s)}"
  report.original_file = file.to_s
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
  counts = []

  names.each do |name|
    top = library.cell(name)
    layer = ->(number, datatype, scope = ['*']) { deck_flat(library, top, number, datatype, scope) }

    # kit layers, all of the layout and within the scope
    activ = layer.(1, 0)
    gatpoly = layer.(5, 0)
    psd = layer.(14, 0)
    nwell = layer.(31, 0)
    thick_oxide = layer.(44, 0)
    scoped_activ = activ & layer.(1, 0, patterns)
    scoped_gatpoly = gatpoly & layer.(5, 0, patterns)

    # diffusion by implant, as the kit's LVS sees it
    nactiv = activ - psd
    pactiv = activ & psd
    ptap = (pactiv - nwell) - gatpoly
    ntap = (nactiv & nwell) - gatpoly
    gate = scoped_gatpoly & scoped_activ
    ngate = gate & nactiv
    pgate = gate & pactiv
    ndevice = nactiv.interacting(ngate)
    pdevice = pactiv.interacting(pgate)

    cell = report.create_cell(name)
    found = ->(rule, shape, measured, limit, text = nil) do
      add_finding(report, cell, categories[rule], library, top, shape, measured, limit, text)
    end

    # each device in the hole of a closed ring of its type; a solid tie band is no ring to check
    [[ndevice, ptap, 'ptap'], [pdevice, ntap, 'ntap']].each do |devices, ties, kind|
      ring_gaps(devices.not_inside(ties.holes), ties).each do |device, gaps|
        if gaps.empty?
          found.('open_ring', device, 'no closed ring', "a closed #{kind} ring", "no #{kind} ring around the device")
        else
          gaps.each do |gap|
            width = [gap.bbox.width, gap.bbox.height].min
            found.('open_ring', gap, "a gap #{deck_um(width, dbu)} um wide", "a closed #{kind} ring",
                   "#{kind} ring broken here")
          end
        end
      end
    end

    # gates to their own ring
    [[ngate, ptap], [pgate, ntap]].each do |gates, ties|
      gates.separation_check(ties, gate_gap_dbu).each do |pair|
        found.('gate_gap', pair, "#{deck_um(pair.distance, dbu)} um", "#{format('%.3f', gate_gap)} um")
      end
    end

    # Opposite implants meeting inside one Activ shape are a butted tie, seen here as a pair at
    # distance zero, so those pairs are dropped. A pair is judged when one side is in the scope.
    scoped = scoped_activ
    nactiv.separation_check(pactiv, diffusion_gap_dbu).each do |pair|
      pair.distance.positive? || next
      every_cell?(patterns) || !scoped.interacting(RBA::Region.new(pair.bbox)).is_empty? || next
      found.('diffusion_gap', pair, "#{deck_um(pair.distance, dbu)} um", "#{format('%.3f', diffusion_gap)} um")
    end

    # thick oxide over every gate
    gate.not_inside(thick_oxide).each do |thin|
      found.('no_thick_oxide', thin, 'outside ThickGateOx', 'inside ThickGateOx')
    end

    counts << "#{name} rings #{ptap.count + ntap.count} gates #{gate.count} " \
              "pairs #{(nactiv & scoped_activ).count * pactiv.count + (nactiv - scoped_activ).count * (pactiv & scoped_activ).count}"
  end

  finish_deck('guard_ring', report, report_path, counts_path, counts, view)
end
