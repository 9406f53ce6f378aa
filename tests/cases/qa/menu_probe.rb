# Triggers a kahv QA entry of the Tools menu on the layout KLayout opened, then prints the markers the
# entry left in the view: one line per marker, its values joined by |.
entry = $entry || 'kahv_qa_guard_ring'
window = RBA::Application.instance.main_window
window || raise('no main window')
action = window.menu.action("tools_menu.#{entry}")
action || raise("no menu entry #{entry}")
action.trigger
view = RBA::LayoutView.current
puts "databases #{view.num_rdbs}"
(0...view.num_rdbs).each do |index|
  view.rdb(index).each_item do |item|
    puts "marker #{item.each_value.map(&:to_s).join(' | ')}"
  end
end
