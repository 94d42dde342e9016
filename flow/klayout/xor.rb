# XOR of diff (65/20), poly (66/20) and met1 (68/20) between every cell of one GDS ("ours")
# and every cell of another ("kit"). Two cells are "equal" when, after moving each so that the
# lower-left corner of its three-layer bounding box is at (0,0) (origins aligned; a shifted
# copy is still found), the XOR of each of the three layers is empty. Prefilter: the
# three-layer bounding boxes must have the same size and each layer the same area.
# Run: klayout -b -r xor.rb -rd ours=/abs/a.gds -rd kit=/abs/b.gds -rd output=/abs/report.txt
#      [-rd plant=KITCELL]  (damaged copy: that kit cell is copied, in memory only, into "ours"
#      as OLROW_PLANTED, shifted by (1.23 um, 4.56 um), and must be reported equal to itself)
# Output lines: "pairs N", "compared M" (pairs past the prefilter), "equal OURS KIT".
begin
  raise "ours not set" unless $ours
  raise "kit not set" unless $kit
  raise "output not set" unless $output
  LAYERS = [[65, 20], [66, 20], [68, 20]]
  def load(path)
    ly = RBA::Layout.new
    ly.read(path)
    ly
  end
  # For each cell with any shape on the three layers: [name, [regions], bbox w/h, areas].
  def sigs(ly)
    idx = LAYERS.map { |l, d| ly.find_layer(l, d) }
    out = []
    ly.each_cell do |c|
      regs = idx.map { |i| i.nil? ? RBA::Region.new : RBA::Region.new(c.begin_shapes_rec(i)).merged }
      box = RBA::Box.new
      regs.each { |r| box += r.bbox }
      next if box.empty?
      t = RBA::Trans.new(-box.left, -box.bottom)
      regs = regs.map { |r| r.transformed(t) }
      out << [c.name, regs, [box.width, box.height], regs.map { |r| r.area }]
    end
    out
  end
  ours_ly = load($ours)
  kit_ly = load($kit)
  if $plant && !$plant.empty?
    src = kit_ly.cell($plant)
    raise "plant cell #{$plant} not in kit" unless src
    dst = ours_ly.create_cell("OLROW_PLANTED")
    LAYERS.each do |l, d|
      si = kit_ly.find_layer(l, d)
      next if si.nil?
      di = ours_ly.find_layer(l, d) || ours_ly.layer(l, d)
      sh = RBA::Region.new(src.begin_shapes_rec(si))
      sh.transform(RBA::Trans.new(((1.23 / ours_ly.dbu)).round, ((4.56 / ours_ly.dbu)).round))
      dst.shapes(di).insert(sh)
    end
  end
  a = sigs(ours_ly)
  b = sigs(kit_ly)
  pairs = 0
  compared = 0
  equal = []
  a.each do |na, ra, sa, aa|
    b.each do |nb, rb, sb, ab|
      pairs += 1
      next unless sa == sb && aa == ab
      compared += 1
      if (0...3).all? { |k| (ra[k] ^ rb[k]).is_empty? }
        equal << [na, nb]
      end
    end
  end
  tmp = $output + ".tmp"
  File.open(tmp, "w") do |f|
    f.puts "ours_cells #{a.size}"
    f.puts "kit_cells #{b.size}"
    f.puts "pairs #{pairs}"
    f.puts "compared #{compared}"
    equal.each { |x, y| f.puts "equal #{x} #{y}" }
  end
  File.rename(tmp, $output)
rescue => e
  STDERR.puts "OLROW-ERROR: #{e.message}"
  exit 2
end
