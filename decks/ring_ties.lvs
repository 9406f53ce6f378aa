# Guard-ring ties on IHP SG13G2: every ptap ring on a ground net, every ntap ring on a supply net.
#
#   klayout -b -r decks/ring_ties.lvs -rd input=LIB.gds [-rd cells=A,B] [-rd scope=PATTERN,...]
#           [-rd supplies=TABLE.csv] [-rd report=OUT.lyrdb] [-rd counts=OUT.txt]
#
# Each top cell (or each cell named in cells) is extracted flat from the tie diffusion up through
# the metal stack. A net's names are the labels found on it. The ground and supply names of each
# ring type come from supplies (decks/ring_supplies.csv unless given). With a scope, only the rings
# drawn inside instances of matching cells are judged. Without an input, the deck runs on the layout
# open in KLayout and shows its markers there. Exit status: 0 clean, 1 findings, 2 could not run.

deck_dir = File.expand_path(File.dirname(__FILE__))
load File.join(deck_dir, 'deck.rb')
load File.join(deck_dir, 'nets.rb')

run_deck do
  supplies_path = $supplies || File.join(deck_dir, 'ring_supplies.csv')
  tie_names = read_supplies(supplies_path)
  other = { 'ptap' => 'ntap', 'ntap' => 'ptap' }
  patterns = deck_scope

  library, file, view = deck_layout
  names = deck_cells(library, file)
  base = File.basename(file.to_s.empty? ? 'layout' : file, '.*')
  report_path = $report || "#{base}_ring_ties.lyrdb"
  counts_path = $counts || "#{base}_ring_ties.txt"

  report = RBA::ReportDatabase.new('ring_ties')
  report.description = "Guard-ring ties on #{File.basename(file.to_s)}"
  report.original_file = file.to_s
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
    shapes = ->(layer, datatype, scope = ['*']) { deck_flat(library, top, layer, datatype, scope) }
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
    scoped = every_cell?(patterns) ? nil : shapes.(1, 0, patterns)
    rings.each { |ring, region| l2n.register(region, ring) }

    # contact and the metal stack
    cont, metals, = metal_stack(l2n, shapes)
    rings.each_value { |region| l2n.connect(region) }
    rings.each_value { |region| l2n.connect(region, cont) }
    l2n.extract_netlist

    # the names on each net
    labels = labels_by_net(l2n, library, top, metals, patterns, rings.values)

    cell = report.create_cell(name)
    checked = 0
    circuit = l2n.netlist.circuit_by_name(name)
    (circuit ? circuit.each_net.to_a : []).each do |net|
      on_net = labels[net.cluster_id].map(&:first).uniq
      rings.each do |ring, region|
        pieces = l2n.shapes_of_net(net, region, true).merged
        scoped && (pieces = pieces.interacting(scoped))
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
        named = on_net.empty? ? 'nothing' : on_net.sort.join(' ')
        wanted = tie_names[ring].join(' or ')
        pieces.each do |polygon|
          add_finding(report, cell, categories[fault], library, top, polygon, "on a net named #{named}",
                      "on #{wanted}", "#{ring} ring on a net named #{named}")
        end
      end
    end
    judged = rings.values.sum { |region| scoped ? region.interacting(scoped).count : region.count }

    counts << "#{name} rings #{judged} checked #{checked}"
  end

  finish_deck('ring_ties', report, report_path, counts_path, counts, view)
end
