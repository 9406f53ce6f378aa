# What the KLayout decks share: their input, the scope, where a finding lies and how a run ends.

# The layout file given with -rd input, or in KLayout's GUI the active layout: [layout, file name, view]
def deck_layout
  if $input
    File.file?($input) || raise("no layout at #{$input}")
    layout = RBA::Layout.new
    begin
      layout.read($input)
    rescue StandardError => error
      raise("#{$input} is no readable layout: #{error.message.lines.first.strip}")
    end
    return [layout, $input, nil]
  end
  view = RBA::LayoutView.current
  if view && view.active_cellview.is_valid?
    cellview = view.active_cellview
    return [cellview.layout, cellview.filename, view]
  end
  raise('no input layout: give -rd input=LIB.gds, or open a layout in KLayout')
end

# top cells to check, each judged flat on its own
def deck_cells(layout, file)
  names = $cells ? $cells.split(',') : layout.top_cells.map(&:name).sort
  names.empty? && raise("#{file} has no top cell")
  names.each { |name| layout.cell(name) || raise("#{file} has no cell #{name}") }
  names
end

# cell-name patterns; only shapes inside instances of matching cells are judged
def deck_scope
  patterns = ($scope || '*').split(',', -1).map(&:strip)
  raise("scope #{$scope.inspect} holds an empty pattern") if patterns.empty? || patterns.any?(&:empty?)
  patterns
end

def every_cell?(patterns)
  patterns == ['*']
end

# The cells that match a pattern and every cell below them
def scoped_cells(layout, patterns)
  matched = layout.each_cell.select { |cell| patterns.any? { |pattern| File.fnmatch?(pattern, cell.name) } }
  matched.flat_map { |cell| [cell.cell_index] + cell.called_cells }.uniq
end

# A recursive shape iterator that only enters the scope
def scoped_iterator(layout, top, index, patterns)
  shapes = top.begin_shapes_rec(index)
  unless every_cell?(patterns)
    shapes.unselect_all_cells
    shapes.select_cells(scoped_cells(layout, patterns))
  end
  shapes
end

# Shapes of one layer below top, flat; with a scope only those inside instances of the matching cells.
# A layer the layout lacks gives an empty region and is not created, so the user's layout stays as it was.
def deck_flat(layout, top, layer, datatype, patterns = ['*'])
  index = layout.find_layer(layer, datatype)
  return RBA::Region.new unless index
  RBA::Region.new(scoped_iterator(layout, top, index, patterns))
end

def deck_um(value, dbu)
  format('%.3f', value * dbu)
end

# The innermost cell whose instance holds box (top coordinates, DBU) and the instance path down to it.
# Where instances overlap, the smallest one holds it.
def deck_innermost(layout, top, box)
  cell = top
  to_top = RBA::ICplxTrans.new
  path = [top.name]
  loop do
    local = box.transformed(to_top.inverted)
    best = nil
    cell.each_overlapping_inst(local) do |instance|
      child = layout.cell(instance.cell_index)
      instance.cell_inst.each_cplx_trans do |trans|
        outline = child.bbox.transformed(trans)
        (outline.contains?(local.p1) && outline.contains?(local.p2)) || next
        key = [outline.area, child.name, outline.left, outline.bottom]
        best = [key, child, trans] if best.nil? || (key <=> best[0]).negative?
      end
    end
    best || break
    _, cell, trans = best
    to_top *= trans
    path << "#{cell.name}@(#{deck_um(to_top.disp.x, layout.dbu)},#{deck_um(to_top.disp.y, layout.dbu)})"
  end
  [cell.name, path.join('/')]
end

# One marker: the shape on the fault, then the cell that holds it, the path, the measured value and the limit
def add_finding(report, rdb_cell, category, layout, top, shape, measured, limit, text = nil)
  item = report.create_item(rdb_cell.rdb_id, category.rdb_id)
  item.add_value(shape.to_dtype(layout.dbu))
  inner, path = deck_innermost(layout, top, shape.is_a?(RBA::Box) ? shape : shape.bbox)
  item.add_value("cell: #{inner}")
  item.add_value("path: #{path}")
  item.add_value("measured: #{measured}")
  item.add_value("limit: #{limit}")
  text && item.add_value(text)
  item
end

# Save the markers and counts, show them in the GUI, print the count and give the exit status: 0 clean,
# 1 findings. In the GUI the markers go to the marker browser and KLayout keeps running.
def finish_deck(name, report, report_path, counts_path, counts, view)
  report.save(report_path)
  File.write(counts_path, counts.join("\n") + "\n")
  found = report.num_items
  cells = counts.size == 1 ? '1 cell' : "#{counts.size} cells"
  puts "#{name}: #{cells}, #{found} #{found == 1 ? 'finding' : 'findings'}; markers in #{report_path}"
  if view
    index = view.add_rdb(report)
    view.show_rdb(index, view.active_cellview_index)
    return
  end
  exit(found.zero? ? 0 : 1)
end

# A deck that stops on an error exits 2 in batch, as the runner does; in the GUI the error is shown.
def run_deck(view_wanted = $input.nil?)
  yield
rescue SystemExit
  raise
rescue StandardError => error
  view_wanted && RBA::LayoutView.current && raise
  puts "ERROR: #{error.message}"
  exit(2)
end
