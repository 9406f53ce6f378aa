# Power-clock isolation on IHP SG13G2: no power-clock net may reach a supply, a rail or another power clock.
#
#   klayout -b -r decks/power_clock.lvs -rd input=LIB.gds [-rd cells=A,B] [-rd scope=PATTERN,...]
#           [-rd clocks=TABLE.csv] [-rd supplies=TABLE.csv] [-rd report=OUT.lyrdb] [-rd counts=OUT.txt]
#
# Each top cell (or each cell named in cells) is extracted flat through diffusion, GatPoly, Cont and
# the metal stack, so a join on any layer counts. The power-clock names come from clocks
# (decks/power_clocks.csv unless given), the supply names from supplies (decks/ring_supplies.csv).
# With a scope, a power-clock net is judged when one of its power-clock labels lies inside an instance
# of a matching cell. Without an input, the deck runs on the layout open in KLayout and shows its
# markers there. Exit status: 0 clean, 1 findings, 2 could not run.

deck_dir = File.expand_path(File.dirname(__FILE__))
load File.join(deck_dir, 'deck.rb')
load File.join(deck_dir, 'nets.rb')

run_deck do
  clocks_path = $clocks || File.join(deck_dir, 'power_clocks.csv')
  supplies_path = $supplies || File.join(deck_dir, 'ring_supplies.csv')
  patterns = deck_scope
  clock_names = read_clocks(clocks_path)
  supply_names = read_supplies(supplies_path).values.flatten
  (clock_names & supply_names).empty? || raise("#{(clock_names & supply_names).join(', ')} is both a power clock and a supply")

  library, file, view = deck_layout
  names = deck_cells(library, file)
  base = File.basename(file.to_s.empty? ? 'layout' : file, '.*')
  report_path = $report || "#{base}_power_clock.lyrdb"
  counts_path = $counts || "#{base}_power_clock.txt"

  report = RBA::ReportDatabase.new('power_clock')
  report.description = "Power-clock isolation on #{File.basename(file.to_s)}"
  report.original_file = file.to_s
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
  marker = ->(point) { RBA::Box.new(point, point).enlarged(100, 100) }

  names.each do |name|
    top = library.cell(name)
    shapes = ->(layer, datatype) { deck_flat(library, top, layer, datatype) }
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
    boundary_layer = library.find_layer(189, 4)
    (boundary_layer ? top.shapes(boundary_layer).each.to_a : []).each do |boundary|
      box = boundary.bbox
      [box.bottom, box.top].each { |y| rails.insert(RBA::Box.new(box.left, y - 1, box.right, y + 1)) }
    end
    rails = metals[0].interacting(rails)

    labels = labels_by_net(l2n, library, top, metals, patterns, conductors.values)
    cell = report.create_cell(name)
    landed = 0
    checked = 0
    circuit = l2n.netlist.circuit_by_name(name)
    (circuit ? circuit.each_net.to_a : []).each do |net|
      on_net = labels[net.cluster_id]
      clocks = on_net.select { |text, _, _, in_scope| clock_names.include?(text) && in_scope }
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
        found << ['to_rail', pieces.bbox, "#{named.first.first} joined to #{kind == 'ntap' ? 'an' : 'a'} #{kind} tie"]
      end
      pieces = l2n.shapes_of_net(net, metals[0], true) & rails
      pieces.is_empty? || found << ['to_rail', pieces.bbox, "#{named.first.first} joined to a Metal1 rail"]

      found.each do |rule, box, text|
        add_finding(report, cell, categories[rule], library, top, box, text, "#{named.first.first} on its own net", text)
      end
    end

    counts << "#{name} labels #{landed} nets #{checked}"
  end

  finish_deck('power_clock', report, report_path, counts_path, counts, view)
end
