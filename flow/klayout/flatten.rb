# Flatten one top cell of a GDS into a new single-cell GDS, so that the kit's deep-mode
# DRC deck reports every error once per occurrence, in top-cell coordinates, and so that
# Magic extracts one flat cell.
# Run: klayout -b -r flatten.rb -rd input=/abs/in.gds -rd top_cell=NAME -rd output=/abs/out.gds
#      [-rd labels=all|top]
# labels=all (default): every text keeps its plain name and layer (a composite "tap + cell +
# tap" whose ports are its cell's pins). labels=top: only the top cell's own texts are kept;
# the sub-cells' texts are dropped before flattening (a routed block: its cells' pin labels,
# Y_H or VPC in every instance, would name the nets of many instances alike and Magic would
# join them).
# Writes output via output.tmp + rename. Exits 2 with "OLROW-ERROR: ..." on failure.
begin
  raise "input not set" unless $input
  raise "top_cell not set" unless $top_cell
  raise "output not set" unless $output
  labels = $labels || "all"
  raise "labels must be all or top, not #{labels}" unless %w[all top].include?(labels)
  layout = RBA::Layout.new
  layout.read($input)
  top = layout.cell($top_cell)
  raise "cell #{$top_cell} not found in #{$input}" unless top
  keep = top.cell_index
  if labels == "top"
    # Every cell below the top, at any depth.
    top.called_cells.each do |ci|
      cell = layout.cell(ci)
      layout.layer_indexes.each do |li|
        texts = []
        cell.shapes(li).each(RBA::Shapes::STexts) { |s| texts << s }
        texts.each { |s| cell.shapes(li).erase(s) }
      end
    end
  end
  top.flatten(-1, true)
  # Remove every other cell so only the flattened top remains.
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
