# Flatten one top cell of a GDS into a new single-cell GDS, so that the kit's deep-mode
# DRC deck reports every error once per occurrence, in top-cell coordinates.
# Run: klayout -b -r flatten.rb -rd input=/abs/in.gds -rd top_cell=NAME -rd output=/abs/out.gds
# Writes output via output.tmp + rename. Exits 2 with "OLROW-ERROR: ..." on failure.
begin
  raise "input not set" unless $input
  raise "top_cell not set" unless $top_cell
  raise "output not set" unless $output
  layout = RBA::Layout.new
  layout.read($input)
  top = layout.cell($top_cell)
  raise "cell #{$top_cell} not found in #{$input}" unless top
  top.flatten(-1, true)
  # Remove every other cell so only the flattened top remains.
  keep = top.cell_index
  others = []
  layout.each_cell { |c| others << c.cell_index if c.cell_index != keep }
  layout.delete_cells(others) unless others.empty?
  tmp = $output + ".tmp.gds"
  opt = RBA::SaveLayoutOptions.new
  opt.format = "GDS2"
  layout.write(tmp, opt)
  File.rename(tmp, $output)
rescue => e
  STDERR.puts "OLROW-ERROR: #{e.message}"
  exit 2
end
