<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>kahv QA decks in the Tools menu</description>
 <version/>
 <category/>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>ruby</interpreter>
 <dsl-interpreter-name/>
 <text># Installed by make gui, which writes the deck folder below.
load '@DECKS@/gui/qa.rb'

window = RBA::Application.instance.main_window
if window
  menu = window.menu
  menu.insert_separator('tools_menu.end', 'kahv_qa_separator')
  entries = [
    ['all', 'kahv QA: all KLayout decks', -> { KahvQA.run_all }],
    ['scoped', 'kahv QA: all KLayout decks, scoped ...', lambda do
      scope = RBA::InputDialog.ask_string('kahv QA', 'Cell-name patterns, comma separated', '*')
      KahvQA.run_all(scope) if scope
    end],
    ['guard_ring', 'kahv QA: guard rings', -> { KahvQA.run('guard_ring') }],
    ['ring_ties', 'kahv QA: ring ties', -> { KahvQA.run('ring_ties') }],
    ['power_clock', 'kahv QA: power clocks', -> { KahvQA.run('power_clock') }]
  ]
  entries.each do |name, title, call|
    action = RBA::Action.new
    action.title = title
    action.on_triggered { call.call }
    menu.insert_item('tools_menu.end', "kahv_qa_#{name}", action)
  end
end
</text>
</klayout-macro>
