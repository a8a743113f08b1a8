# Wells, taps and nets of each top cell as the kit's LVS derives them, shared by tie, ring and leak

require 'json'

# kit layers, rule values and the library file, as skbias.check writes them
SETUP = JSON.parse(File.read($setup))
LIBRARY = SETUP.fetch('library')
PWELL_BIAS = LIBRARY.fetch('pwell_bias')
NWELL_BIAS = LIBRARY.fetch('nwell_bias')
BIAS = PWELL_BIAS + NWELL_BIAS
RAILS = LIBRARY.fetch('rails')
BIAS_PINS = LIBRARY.fetch('bias_pins')

# The substrate has no label of its own, so it goes by this name in messages.
SUBSTRATE = 'substrate'

# A frame of substrate around the cell. Any width will do: it only makes sure that a p-well open to the
# outside meets substrate, even where nBuLay covers the cell's whole extent.
FRAME = 1.0

flat
LAYOUT = RBA::Layout.new
LAYOUT.read($input)
DBU = LAYOUT.dbu

REPORT = RBA::ReportDatabase.new(RULE)
REPORT.generator = "skbias #{RULE} deck"
REPORT.original_file = $input
CATEGORY = REPORT.create_category(RULE)
COUNTS = Hash.new(0)

def rule(name)
  SETUP.fetch('rules').fetch(name)
end

def kit_layer(source, key)
  number, datatype = SETUP.fetch('layers').fetch(key)
  source.input(number, datatype)
end

def judged_cells
  if $top
    [$top]
  else
    LAYOUT.top_cells.map(&:name).sort
  end
end

# Geometry of one cell, derived as the kit's LVS derives it (general_derivations.lvs), with the frame
# added, and its nets extracted through the taps and every metal.
class Wells
  attr_reader :name, :extent, :nwell, :nbulay, :activ, :pwell, :pwell_sub, :nwell_holes, :hole_outlines, :nets,
              :labels, :metals

  def initialize(engine, input, name)
    @name = name
    source = input.cell(name)
    get = ->(key) { engine.kit_layer(source, key) }

    @extent = source.extent
    chip = @extent.sized(FRAME)
    @nwell = get.('nwell')
    @nbulay = get.('nbulay')
    @activ = get.('activ')
    gatpoly = get.('gatpoly')
    cont = get.('cont')
    psd = get.('psd')
    pwell_allowed = chip.not(get.('pwell_block'))
    digisub = get.('digisub')

    # wells
    @nwell_holes = @nwell.holes.not(@nwell)
    @hole_outlines = @nwell.holes
    @pwell = pwell_allowed.not(@nwell)
    @pwell_sub = pwell_allowed.not(digisub).not(@nbulay.interacting(@nwell_holes))

    # diffusions and taps
    nactiv = @activ.not(psd.join(get.('nsd_block')))
    pactiv = @activ.and(psd)
    ntap = nactiv.and(@nwell).not(gatpoly)
    ptap = pactiv.and(@pwell).not(gatpoly)
    nsd = nactiv.not(@nwell).not(gatpoly)
    psd_fet = pactiv.and(@nwell).not(gatpoly)
    nsd_ptap = nsd.edges.and(ptap.edges).extended(:in => 1.nm, :out => 1.nm)
    psd_ntap = psd_fet.edges.and(ntap.edges).extended(:in => 1.nm, :out => 1.nm)

    # connectivity of the kit's LVS (general_connections.lvs)
    @metals = {}
    netter = engine.netter
    netter.connect(@pwell_sub, @pwell)
    netter.connect(@pwell, ptap)
    netter.connect(@nwell, ntap)
    [ntap, ptap, gatpoly, nsd, psd_fet].each { |layer| netter.connect(layer, cont) }
    netter.connect(nsd, nsd_ptap)
    netter.connect(nsd_ptap, ptap)
    netter.connect(psd_fet, psd_ntap)
    netter.connect(psd_ntap, ntap)
    below = cont
    # each layer read once: two reads of one layer are two layers to the netter, and never connect
    SETUP.fetch('stack').each do |via, metal|
      @metals[metal] = get.(metal)
      if via
        cut = get.(via)
        netter.connect(below, cut)
        netter.connect(cut, @metals[metal])
      else
        netter.connect(below, @metals[metal])
      end
      below = @metals[metal]
    end
    netter.netlist
    @nets = netter.l2n_data
    @labels = read_labels
  end

  # A net's key; nil where the point lies on no shape of the layer.
  def net_at(layer, point)
    net = @nets.probe_net(layer.data, point.to_dtype(DBU))
    net && net.cluster_id
  end

  def net_of(layer, polygon)
    point = Wells.inside_point(polygon)
    point && net_at(layer, point)
  end

  # A point just inside a polygon: a corner of the polygon shrunk by one database unit.
  def self.inside_point(polygon)
    shrunk = RBA::Region.new(polygon).sized(-1)
    return nil if shrunk.is_empty?
    shrunk.each.first.each_point_hull.first
  end

  # Every label on a metal's text or pin layer, with the net under it and whether it lies in the top cell.
  def read_labels
    found = []
    cell = LAYOUT.cell(@name)
    SETUP.fetch('labels').each do |metal, keys|
      keys.each do |key|
        number, datatype = SETUP.fetch('layers').fetch(key)
        index = LAYOUT.find_layer(number, datatype)
        next unless index
        shapes = LAYOUT.begin_shapes(cell, index)
        shapes.shape_flags = RBA::Shapes::STexts
        until shapes.at_end
          text = shapes.shape.text.transformed(shapes.trans)
          net = net_at(@metals[metal], text.trans.disp.to_p)
          found << { name: text.string, net: net, metal: metal, point: text.trans.disp.to_p,
                     top: shapes.path.empty? }
          shapes.next
        end
      end
    end
    found
  end

  def names_on(net)
    @labels.select { |label| label[:net] && label[:net] == net }.map { |label| label[:name] }.uniq.sort
  end

  def top_names_on(net)
    @labels.select { |label| label[:top] && label[:net] == net }.map { |label| label[:name] }.uniq.sort
  end

  # The metal shape under a label, for a marker.
  def label_shape(label)
    net = @nets.probe_net(@metals[label[:metal]].data, label[:point].to_dtype(DBU))
    spot = RBA::Region.new(RBA::Box.new(label[:point], label[:point]).enlarged(1, 1))
    @nets.shapes_of_net(net, @metals[label[:metal]].data, true).interacting(spot)
  end
end

def finding(cell, message, *regions)
  rdb_cell = REPORT.cell_by_qname(cell) || REPORT.create_cell(cell)
  item = REPORT.create_item(rdb_cell.rdb_id, CATEGORY.rdb_id)
  item.add_value(message)
  regions.each do |region|
    region.each { |polygon| item.add_value(polygon.to_dtype(DBU)) }
  end
  COUNTS['findings'] += 1
end

def um(value)
  format('%.3f', value * DBU)
end

def where(shape)
  box = shape.is_a?(RBA::Box) ? shape : shape.bbox
  "(#{um(box.left)}, #{um(box.bottom)})-(#{um(box.right)}, #{um(box.top)})"
end

def each_cell
  names = judged_cells
  missing = names.reject { |name| LAYOUT.cell(name) }
  raise "no cell #{missing.join(', ')} in #{$input}" unless missing.empty?
  raise "no cell in #{$input}" if names.empty?
  input = source($input, names.first)
  names.each do |name|
    COUNTS['cells'] += 1
    yield Wells.new(self, input, name)
  end
  REPORT.save($report)
  File.write($judged, JSON.generate({ 'rule' => RULE, 'counts' => COUNTS }))
end
