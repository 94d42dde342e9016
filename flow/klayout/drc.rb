# Kit DRC deck on a flattened copy of one top cell, in one KLayout process.
# Run: klayout -b -r drc.rb -rd input=/abs/in.gds -rd top_cell=NAME -rd flat=/abs/flat.gds
#        -rd report=/abs/report.lyrdb -rd deck=/abs/sky130A_mr.drc [-rd thr=N]
# The caller passes feol/beol/offgrid (all off by default in the kit deck!): -rd feol=1 ...
# The deck runs in deep (hierarchical) mode: on a hierarchy it reports an error inside a
# sub-cell once, in sub-cell coordinates. Flattening first gives one item per occurrence in
# top-cell coordinates. Writes `flat` via a temporary name; the report name is the caller's.
# Exits 2 with "OLROW-ERROR: ..." on failure.
begin
  %w[input top_cell flat report deck].each do |v|
    raise "#{v} not set" unless eval("$#{v}")
  end
  layout = RBA::Layout.new
  layout.read($input)
  top = layout.cell($top_cell)
  raise "cell #{$top_cell} not found in #{$input}" unless top
  top.flatten(-1, true)
  others = []
  layout.each_cell { |c| others << c.cell_index if c.cell_index != top.cell_index }
  layout.delete_cells(others) unless others.empty?
  tmp = $flat + ".tmp.gds"
  opt = RBA::SaveLayoutOptions.new
  opt.format = "GDS2"
  layout.write(tmp, opt)
  File.rename(tmp, $flat)
  $input = $flat
  macro = RBA::Macro.new($deck)
  raise "cannot load deck #{$deck}" unless macro
  macro.run
rescue => e
  STDERR.puts "OLROW-ERROR: #{e.message}"
  exit 2
end
