# The QA decks on the layout in KLayout's current view, with their markers in the marker browser. The
# macro kahv_qa.lym puts these in the Tools menu; a test calls them the same way.
require 'tmpdir'

module KahvQA
  DECKS = File.expand_path(File.join(File.dirname(__FILE__), '..'))
  SCRIPTS = {
    'guard_ring' => 'guard_ring.drc',
    'ring_ties' => 'ring_ties.lvs',
    'power_clock' => 'power_clock.lvs'
  }.freeze

  # marker databases and counts go to one folder per KLayout process
  def self.work
    folder = File.join(Dir.tmpdir, "kahv_qa_#{Process.pid}")
    Dir.exist?(folder) || Dir.mkdir(folder)
    folder
  end

  # Run one deck on the active layout, every top cell, or only those instances whose cells match scope
  def self.run(name, scope = nil)
    view = RBA::LayoutView.current
    (view && view.active_cellview.is_valid?) || raise('KLayout QA: open a layout first')
    $input = nil
    $cells = nil
    $scope = scope
    $report = File.join(work, "#{name}.lyrdb")
    $counts = File.join(work, "#{name}.txt")
    RBA::Macro.new(File.join(DECKS, SCRIPTS.fetch(name))).run
    RBA::ReportDatabase.new('').tap { |found| found.load($report) }
  end

  def self.run_all(scope = nil)
    SCRIPTS.keys.map { |name| run(name, scope) }
  end
end
