# frozen_string_literal: true

#=========================================================================================
# pair-audit: frame deck for double-height SiGe CML cells on IHP SG13G2
#
# Checks that a cell can take its place in a row of DHSite (0.48 x 7.56 um) rows,
# which the kit's DRC does not know (DESIGN.md section 1):
#
#   FR.h    prBoundary (189/4) is one rectangle, cell_height tall, lower-left corner at
#           the origin and on the grid.
#   FR.w    the boundary width is a whole number of site_width sites.
#   FR.vss  a Metal1 VSS rail along both outer edges (bottom and top), full width,
#           vss_rail.width wide centred on the edge, labelled VSS (8/25) and nothing else.
#   FR.vcc  VCC runs full width on vcc_rail.layer at vcc_rail.centre_y, so that it
#           abuts; its net carries only the VCC label; no shape of a no_followpin_layers
#           layer spans the full width in the mid-height band (a row follow-pin there
#           would short the HBTs' collector/base/emitter Metal1 that cross mid-height).
#   FR.bias the bias net (VB) is on no rail: no VB Metal1 inside a Metal1 rail band, and
#           VB not connected to VCC or VSS (connectivity Metal1..TopMetal2 through the
#           vias, labels from the .text purpose (8/25, 10/25, 30/25 ...)). VB on Metal2
#           or higher across a band is fine. The marker sits where the VB side and the
#           supply side of a shorted net meet (found breadth-first from the labels).
#   FR.pin  every signal pin (a label on a metal .text layer that is not a power or bias
#           name) is on a signal_pin_layers layer, on a drawn shape that lies inside the
#           boundary and clear of the rail bands of every rail on its layer or below
#           (a rail crossing gets a via stack from its layer up to the power grid),
#           VSS bands widened by pin_keepout_from_vss_rail on both sides.
#   FR.edge a cell's neighbour may be any cell, mirrored or not (left/right, and the
#           mirrored row above/below), so no shape may reach what the neighbour draws:
#           - every routing layer (edge_clearance.layers: Metal1..Metal5, TopMetal1,
#             TopMetal2 and the vias Via1..Via4, TopVia1, TopVia2) keeps half its kit
#             minimum space from each edge of the boundary: nothing of it closer than
#             space / 2 to an edge, nor on or past it. Used (kit drc_rules, see the rules
#             file): M1.b 0.18 -> 0.09 um; M2.b..M5.b 0.21 -> 0.105; TM1.b 1.64 -> 0.82;
#             TM2.b 2.00 -> 1.00; V1.b..V4.b 0.22 -> 0.11; TV1.b 0.42 -> 0.21;
#             TV2.b 1.06 -> 0.53. Two shapes that each keep it are at least the rule
#             apart; two that touch are one net, a short no DRC of the pair can see.
#             Only the minimum space (.b) is used: a wide line's larger space (M2.e ...)
#             stays the kit DRC's on the array and the block.
#           - every edge_layers layer (Activ, GatPoly, Cont, NWell, nBuLay) neither
#             crosses nor touches the boundary (implants may overhang; NWell gets no
#             clearance because the kit's own fill cells draw it 0.24 um past theirs).
#           Exempt by what it is, not by layer: the part of a shape inside the band of a
#           rail drawn on the same layer (Metal1 for the VSS bands at both outer edges,
#           Metal3 for the VCC band at mid height; for the layers below the metals the
#           Metal1 bands, where the VSS p-taps abut). FR.vss/FR.vcc make those bands
#           the rail itself, full width and labelled with its net only, so what abuts
#           there is VSS to VSS or VCC to VCC. Nothing else abuts on purpose: VB is an
#           ordinary pin, routed to every cell by the block's router (DESIGN.md section 3,
#           lib/lef), never carried to an edge, so it keeps the clearance like any signal
#           or internal net; a power net's shape outside its rail band keeps it too
#           (VCC beside a neighbour's VSS would short). A signal pin shape that FR.pin
#           flags (outside the boundary or in a rail band) is FR.pin's, and a full-width
#           strip at mid height that FR.vcc flags as a follow-pin is FR.vcc's, not FR.edge's.
#   FR.grid the power grid's landing zones are free: no grid_keepout.layers shape within
#           grid_keepout.half_height of a VSS rail's centre (the block drops its strap
#           via stacks onto the rails there, with pads on those layers), and no shape on
#           a grid_keepout.strap_layers layer anywhere in the cell (the straps' layer).
#
# The frame (DESIGN.md section 1): cells are two 3.78 um rows tall (7.56 um) on their own
# site DHSite (0.48 x 7.56). VSS runs on Metal1 along both outer edges, shared with the
# mirrored neighbour row. There is no Metal1 rail at mid-height: the npn13G2 collector,
# base and emitter Metal1/Metal2 cross y = 3.78. VCC therefore runs full width on Metal3
# centred at mid-height (vcc_rail in the rules file), reached by the block's power straps;
# blocks use DHSite rows so that no Metal1/Metal2 follow-pin is drawn across mid-height.
#
# Rules file keys used: cell_height, site_width, grid, boundary_layer, vss_rail{layer,
# width, centres_y}, vcc_rail{layer, width, centre_y}, rail_band, pin_keepout_from_vss_rail,
# signal_pin_layers, power_nets, bias_net, edge_layers, edge_clearance, no_followpin_layers,
# grid_keepout.
#
# The frame used by every check but FR.h/FR.w: x from the boundary's left to its right
# edge, y from its bottom edge to bottom + cell_height. Every number comes from
# pair_audit/frame_rules.json (found beside this deck's folder; -rd rules=FILE overrides);
# none is repeated here. Layer numbers are the kit's (tech/sg13g2.map).
#
# Run:  klayout -b -r decks/frame.drc -rd input=X.gds -rd topcell=C -rd report=R.lyrdb
#       [-rd rules=frame_rules.json]
# Exit status of klayout is 0 whether or not there are violations; read the report.
#=========================================================================================

require 'json'

# ---------------------------------------------------------------- inputs and rules
raise 'frame.drc: -rd input=FILE.gds is required' if $input.to_s.empty?
raise "frame.drc: input not found: #{$input}" unless File.file?($input)

deck_dir = File.dirname(File.expand_path(__FILE__))
rules_file = $rules.to_s.empty? ? File.join(deck_dir, '..', 'pair_audit', 'frame_rules.json') : $rules
raise "frame.drc: rules file not found: #{rules_file}" unless File.file?(rules_file)
FR = JSON.parse(File.read(rules_file))
%w[cell_height site_width grid vss_rail vcc_rail rail_band pin_keepout_from_vss_rail
   signal_pin_layers power_nets bias_net boundary_layer edge_layers edge_clearance
   no_followpin_layers grid_keepout].each do |k|
  raise "frame.drc: #{rules_file} has no key #{k}" unless FR.key?(k)
end

if $topcell.to_s.empty?
  source($input)
else
  source($input, $topcell)
end
report('pair-audit frame checks (decks/frame.drc)', $report.to_s.empty? ? nil : $report)
flat

DBU = source.layout.dbu
def dbu_of(v)
  (v.to_f / DBU).round
end

# The kit's layer numbers: drawing 0, pin 2, text 25 (tech/sg13g2.map).
METALS = [['Metal1', 8], ['Metal2', 10], ['Metal3', 30], ['Metal4', 50], ['Metal5', 67],
          ['TopMetal1', 126], ['TopMetal2', 134]].freeze
VIAS = [['Via1', 19], ['Via2', 29], ['Via3', 49], ['Via4', 66], ['TopVia1', 125],
        ['TopVia2', 133]].freeze
FEOL = { 'Activ' => [1, 0], 'GatPoly' => [5, 0], 'Cont' => [6, 0], 'NWell' => [31, 0],
         'nBuLay' => [32, 0], 'pSD' => [14, 0], 'nSD' => [7, 0] }.freeze
METAL_NUM = METALS.to_h
VIA_NUM = VIAS.to_h
METAL_RANK = METALS.each_with_index.map { |(n, _), i| [n, i] }.to_h

def metal_rank(name)
  METAL_RANK[name] or raise "frame.drc: unknown metal layer #{name} in rules"
end

def drawn(name)
  return input(METAL_NUM[name], 0) if METAL_NUM.key?(name)
  return input(VIA_NUM[name], 0) if VIA_NUM.key?(name)
  return input(*FEOL[name]) if FEOL.key?(name)

  raise "frame.drc: unknown layer #{name} in rules"
end

def out(region_or_edges, rule, text)
  DRC::DRCLayer.new(self, region_or_edges).output(rule, text)
end

POWER = FR['power_nets'].values
VCC_NAME = FR['power_nets']['VCC']
VSS_NAME = FR['power_nets']['VSS']
BIAS = FR['bias_net']
H = dbu_of(FR['cell_height'])
SITE = dbu_of(FR['site_width'])
GRID = dbu_of(FR['grid'])
VSS_W = dbu_of(FR['vss_rail']['width'])
VCC_W = dbu_of(FR['vcc_rail']['width'])
BAND = dbu_of(FR['rail_band'])
PIN_KEEPOUT = dbu_of(FR['pin_keepout_from_vss_rail'])
VSS_LAYER = FR['vss_rail']['layer']
VCC_LAYER = FR['vcc_rail']['layer']
metal_rank(VSS_LAYER)
metal_rank(VCC_LAYER)

# ---------------------------------------------------------------- FR.h / FR.w
bnd_layer = input(*FR['boundary_layer'])
bnd = bnd_layer.data
bnd_polys = []
bnd.each { |p| bnd_polys << p }
h_txt = "FR.h: prBoundary #{FR['boundary_layer'].join('/')} is one rectangle, " \
        "#{FR['cell_height']} um tall, lower-left corner at (0,0) on the #{FR['grid']} um grid"
w_txt = "FR.w: cell width is a whole number of #{FR['site_width']} um sites"
fr_h = RBA::Region.new
fr_w = RBA::Region.new
if bnd_polys.empty?
  fb = source.cell_obj.bbox   # the audited cell (a file may hold many top cells)
  fr_h.insert(fb) unless fb.empty?
  fr_h.insert(RBA::Box.new(0, 0, SITE, H)) if fb.empty?
  frame_bbox = fb.empty? ? RBA::Box.new(0, 0, SITE, H) : fb
elsif bnd_polys.size > 1 || !bnd_polys[0].is_box?
  bnd_polys.each { |p| fr_h.insert(p) }
  frame_bbox = bnd.bbox
else
  frame_bbox = bnd_polys[0].bbox
end
X0 = frame_bbox.left
Y0 = frame_bbox.bottom
W = frame_bbox.width
if fr_h.is_empty?
  bh = frame_bbox.height
  if bh != H
    # the band between the drawn and the required top edge
    fr_h.insert(RBA::Box.new(X0, [Y0 + bh, Y0 + H].min, X0 + W, [Y0 + bh, Y0 + H].max))
  end
  if X0 != 0 || Y0 != 0 || [X0, Y0, X0 + W, Y0 + bh].any? { |v| v % GRID != 0 }
    fr_h.insert(RBA::Box.new([X0, 0].min - GRID, [Y0, 0].min - GRID, [X0, 0].max + GRID,
                             [Y0, 0].max + GRID))
  end
end
out(fr_h, 'FR.h', h_txt)
if W % SITE != 0
  whole = (W / SITE) * SITE
  fr_w.insert(RBA::Box.new(X0 + whole, Y0, X0 + W, Y0 + H))
end
out(fr_w, 'FR.w', w_txt)

# ---------------------------------------------------------------- frame geometry
FRAME = RBA::Box.new(X0, Y0, X0 + W, Y0 + H)
VSS_YS = FR['vss_rail']['centres_y'].map { |y| Y0 + dbu_of(y) }.freeze
VCC_Y = Y0 + dbu_of(FR['vcc_rail']['centre_y'])
FAR = 10 * (W + H) # band strips reach past the cell: a rail may run on into the next cell

def rail_box(y, width)
  RBA::Box.new(X0, y - width / 2, X0 + W, y + width - width / 2)
end

# the band a rail owns: rail_band or the rail's width if wider, centred on the rail
def band_strip(y, h = BAND)
  RBA::Box.new(X0 - FAR, y - h / 2, X0 + W + FAR, y + h - h / 2)
end

# rails: [layer name, centre y, net name, band height]
RAILS = VSS_YS.map { |y| [VSS_LAYER, y, VSS_NAME, [VSS_W, BAND].max] } +
        [[VCC_LAYER, VCC_Y, VCC_NAME, [VCC_W, BAND].max]]

# ---------------------------------------------------------------- texts
def texts_of(name)
  list = []
  labels(METAL_NUM[name], 25).data.each { |t| list << [t.string, RBA::Point.new(t.x, t.y)] }
  list
end

TEXTS = METALS.map { |n, _| [n, texts_of(n)] }.to_h

def label_box(pt)
  s = dbu_of(0.05)
  RBA::Box.new(pt.x - s, pt.y - s, pt.x + s, pt.y + s)
end

# ---------------------------------------------------------------- connectivity graph
# Nodes are the drawn polygons (not merged) of every metal and via layer; edges join
# polygons of one layer that touch and a via to the metals below and above it.
class FrameNet
  attr_reader :polys, :layer, :adj, :labels

  def initialize
    @polys = []
    @layer = []
    @adj = []
    @labels = [] # per node: list of label strings
    @parent = {}
  end

  def add_layer(name, region)
    ids = []
    region.each do |p|
      @polys << p
      @layer << name
      @adj << []
      @labels << []
      ids << @polys.size - 1
    end
    ids
  end

  def link(a, b)
    @adj[a] << b
    @adj[b] << a
    return unless @layer[a] == @layer[b]

    ra = find(a)
    rb = find(b)
    @parent[ra] = rb if ra != rb
  end

  # islands: polygons of one layer joined by touching (union-find)
  def find(a)
    @parent[a] = a unless @parent.key?(a)
    a = @parent[a] = @parent[@parent[a]] while @parent[a] != a
    a
  end

  def island_labels
    @island_labels ||= begin
      h = Hash.new { |hh, k| hh[k] = [] }
      @labels.each_with_index { |l, i| h[find(i)].concat(l) }
      h
    end
  end

  # join every pair of nodes from list_a x list_b (or within list_a) that touch
  def connect(ids_a, ids_b = nil, cell: 2000)
    grid = Hash.new { |h, k| h[k] = [] }
    (ids_b || ids_a).each do |i|
      b = @polys[i].bbox
      ((b.left / cell)..(b.right / cell)).each do |gx|
        ((b.bottom / cell)..(b.top / cell)).each { |gy| grid[[gx, gy]] << i }
      end
    end
    seen = {}
    ids_a.each do |i|
      b = @polys[i].bbox
      ((b.left / cell)..(b.right / cell)).each do |gx|
        ((b.bottom / cell)..(b.top / cell)).each do |gy|
          grid[[gx, gy]].each do |j|
            next if i == j
            key = i < j ? [i, j] : [j, i]
            next if seen[key]

            seen[key] = true
            next unless @polys[i].bbox.touches?(@polys[j].bbox)

            link(i, j) if @polys[i].touches?(@polys[j])
          end
        end
      end
    end
  end

  def attach_label(ids, str, pt)
    ids.each do |i|
      next unless @polys[i].bbox.contains?(pt) && @polys[i].inside?(pt)

      @labels[i] << str
      return i
    end
    nil
  end

  def component(start)
    seen = { start => true }
    todo = [start]
    until todo.empty?
      n = todo.pop
      @adj[n].each do |m|
        next if seen[m]

        seen[m] = true
        todo << m
      end
    end
    seen.keys
  end
end

NET = FrameNet.new
METAL_IDS = {}
METALS.each { |n, num| METAL_IDS[n] = NET.add_layer(n, input(num, 0).data) }
METALS.each { |n, _| NET.connect(METAL_IDS[n]) }
VIAS.each_with_index do |(vn, vnum), i|
  ids = NET.add_layer(vn, input(vnum, 0).data)
  NET.connect(ids, METAL_IDS[METALS[i][0]])
  NET.connect(ids, METAL_IDS[METALS[i + 1][0]])
end
UNATTACHED = {}
TEXTS.each do |n, list|
  list.each do |str, pt|
    UNATTACHED[[n, str, pt.x, pt.y]] = true unless NET.attach_label(METAL_IDS[n], str, pt)
  end
end

def overlap_marker(a, b)
  r = RBA::Region.new(NET.polys[a]) & RBA::Region.new(NET.polys[b])
  if r.is_empty?
    bb = NET.polys[a].bbox.enlarged(1, 1) & NET.polys[b].bbox.enlarged(1, 1)
    r.insert(bb)
  end
  r
end

# ---------------------------------------------------------------- FR.vss
vss_txt = "FR.vss: #{VSS_LAYER} #{VSS_NAME} rail along both outer edges, full width, " \
          "#{FR['vss_rail']['width']} um centred on the edge, labelled #{VSS_NAME} and nothing else"
fr_vss = RBA::Region.new
vss_metal = drawn(VSS_LAYER).data
VSS_YS.each do |y|
  box = rail_box(y, VSS_W)
  missing = RBA::Region.new(box) - vss_metal
  fr_vss += missing
  names = TEXTS[VSS_LAYER].select { |_s, pt| band_strip(y).contains?(pt) && FRAME.left <= pt.x && pt.x <= FRAME.right }
                         .map(&:first)
  bad = names.reject { |s| s == VSS_NAME || s == BIAS }
  fr_vss.insert(box) if !names.include?(VSS_NAME) || !bad.empty?
end
out(fr_vss.merged, 'FR.vss', vss_txt)

# ---------------------------------------------------------------- FR.vcc
vcc_txt = "FR.vcc: #{VCC_NAME} full width on #{VCC_LAYER} at y = #{FR['vcc_rail']['centre_y']} um " \
          "(#{FR['vcc_rail']['width']} um wide) so that it abuts, its net labelled #{VCC_NAME} only; " \
          "no #{FR['no_followpin_layers'].join('/')} shape spans the full width at mid-height"
fr_vcc = RBA::Region.new
vbox = rail_box(VCC_Y, VCC_W)
fr_vcc += RBA::Region.new(vbox) - drawn(VCC_LAYER).data
rail_nodes = METAL_IDS[VCC_LAYER].select { |i| NET.polys[i].touches?(vbox) }
vcc_net = {}
rail_nodes.each { |i| NET.component(i).each { |n| vcc_net[n] = true } unless vcc_net[i] }
vcc_labels = vcc_net.keys.flat_map { |n| NET.labels[n].map { |s| [s, n] } }
fr_vcc.insert(vbox) if !vcc_net.empty? && vcc_labels.none? { |s, _| s == VCC_NAME }
vcc_labels.each do |s, n|
  next if s == VCC_NAME || s == BIAS # VB on the VCC net is FR.bias

  TEXTS[NET.layer[n]].each { |s2, pt| fr_vcc.insert(label_box(pt)) if s2 == s && NET.polys[n].inside?(pt) }
end
mid_band = RBA::Region.new(band_strip(VCC_Y))
FOLLOWPIN = Hash.new { |h, k| h[k] = RBA::Region.new } # per layer: the follow-pin strips flagged here (FR.edge skips them)
FR['no_followpin_layers'].each do |ln|
  pieces = (drawn(ln).data & mid_band).merged
  pieces.each do |p|
    next unless p.bbox.left <= X0 && p.bbox.right >= X0 + W

    fr_vcc.insert(p)
    FOLLOWPIN[ln].insert(p)
  end
end
out(fr_vcc.merged, 'FR.vcc', vcc_txt)

# ---------------------------------------------------------------- FR.bias
# A short is located where the shortest path from a VB label first enters the supply:
# the island (one layer's touching polygons) that carries the supply label, or, when VB
# and the supply share an island, the polygon that carries the supply label.
bias_txt = "FR.bias: #{BIAS} on no rail: no #{BIAS} #{VSS_LAYER} in a rail band, " \
           "#{BIAS} not connected to #{POWER.join(' or ')} (marker where the #{BIAS} path enters the supply)"
fr_bias = RBA::Region.new
bias_src = (0...NET.polys.size).select { |i| NET.labels[i].include?(BIAS) }
isl = NET.island_labels
shorted = false
POWER.each do |sup|
  bias_src.each do |i|
    next unless NET.labels[i].include?(sup)

    shorted = true
    TEXTS[NET.layer[i]].each { |s, pt| fr_bias.insert(label_box(pt)) if s == sup && NET.polys[i].inside?(pt) }
  end
  seen = bias_src.to_h { |i| [i, true] }
  queue = bias_src.dup
  head = 0
  while head < queue.size
    n = queue[head]
    head += 1
    NET.adj[n].each do |m|
      next if seen[m]

      seen[m] = true
      il = isl[NET.find(m)]
      if NET.labels[m].include?(sup) || (il.include?(sup) && !il.include?(BIAS))
        fr_bias += overlap_marker(n, m)
        shorted = true
      else
        queue << m
      end
    end
  end
end
unless shorted
  metal1_bands = RBA::Region.new
  RAILS.each { |ln, y, _, h| metal1_bands.insert(band_strip(y, h)) if ln == 'Metal1' }
  vb_net = {}
  bias_src.each { |i| NET.component(i).each { |n| vb_net[n] = true } unless vb_net[i] }
  vb_net.each_key do |i|
    fr_bias += RBA::Region.new(NET.polys[i]) & metal1_bands if NET.layer[i] == 'Metal1'
  end
end
out(fr_bias.merged, 'FR.bias', bias_txt)

# ---------------------------------------------------------------- FR.pin
pin_txt = "FR.pin: every signal pin on #{FR['signal_pin_layers'].join('/')}, on a drawn shape " \
          'inside the boundary and clear of the rail bands (rails on its layer or below)'
fr_pin = RBA::Region.new
PIN_FLAGGED = Hash.new { |h, k| h[k] = RBA::Region.new } # per layer: pin shapes FR.pin marks (FR.edge skips them)
TEXTS.each do |ln, list|
  merged = nil
  list.each do |s, pt|
    next if POWER.include?(s) || s == BIAS

    unless FR['signal_pin_layers'].include?(ln)
      fr_pin.insert(label_box(pt))
      next
    end
    merged ||= drawn(ln).data.merged
    poly = nil
    merged.each { |p| poly ||= p if p.bbox.contains?(pt) && p.inside?(pt) }
    if poly.nil?
      fr_pin.insert(label_box(pt))
      next
    end
    pr = RBA::Region.new(poly)
    allowed = RBA::Region.new(FRAME)
    bands = RBA::Region.new
    RAILS.each do |rl, y, net, h|
      h += 2 * PIN_KEEPOUT if net == VSS_NAME
      bands.insert(band_strip(y, h)) if metal_rank(rl) <= metal_rank(ln)
    end
    outside = pr - allowed - bands
    fr_pin += outside
    fr_pin.insert(label_box(pt)) if outside.is_empty? && !FRAME.contains?(pt)
    in_band = pr & bands.sized(1)
    fr_pin += in_band
    PIN_FLAGGED[ln].insert(poly) unless outside.is_empty? && in_band.is_empty? && FRAME.contains?(pt)
  end
end
out(fr_pin.merged, 'FR.pin', pin_txt)

# ---------------------------------------------------------------- FR.edge
EC = FR['edge_clearance']['layers']
def edge_clearance(ln)
  (EC[ln]['space'].to_f / 2 / DBU).round
end
ec_list = EC.keys.map { |ln| "#{ln} #{(edge_clearance(ln) * DBU).round(3)}" }.join(', ')
edge_txt = "FR.edge: no routing shape closer to the boundary than half its layer's kit space " \
           "(#{ec_list} um), no #{FR['edge_layers'].join('/')} shape crossing or touching the boundary, " \
           'outside the rail bands of its layer (abutting cells would short)'
fr_edge = RBA::Region.new
# the bands of the rails drawn on each layer (for the layers below the metals, Metal1's)
rail_bands = Hash.new { |h, k| h[k] = RBA::Region.new }
RAILS.each { |ln, y, _, h| rail_bands[ln].insert(band_strip(y, h)) }
inner = RBA::Region.new(RBA::Box.new(X0 + 1, Y0, X0 + W - 1, Y0 + H))
FR['edge_layers'].each do |ln|
  fr_edge += drawn(ln).data.merged - inner - rail_bands['Metal1']
end
EC.each_key do |ln|
  d = edge_clearance(ln)
  keep = RBA::Region.new(RBA::Box.new(X0 + d, Y0 + d, X0 + W - d, Y0 + H - d))
  reg = drawn(ln).data.merged
  reg = reg.not_interacting(PIN_FLAGGED[ln]) if PIN_FLAGGED.key?(ln)
  fr_edge += reg - keep - rail_bands[ln] - FOLLOWPIN[ln]
end
out(fr_edge.merged, 'FR.edge', edge_txt)

# ---------------------------------------------------------------- FR.grid
GK = FR['grid_keepout']
grid_txt = "FR.grid: no #{GK['layers'].join('/')} within #{GK['half_height']} um of a #{VSS_NAME} rail " \
           "centre (the power grid's via stacks land there), no #{GK['strap_layers'].join('/')} in the cell"
fr_grid = RBA::Region.new
landing = RBA::Region.new
RAILS.each { |_ln, y, net, _h| landing.insert(band_strip(y, 2 * dbu_of(GK['half_height']))) if net == VSS_NAME }
cell_box = RBA::Region.new(FRAME)
GK['layers'].each { |ln| fr_grid += drawn(ln).data & landing & cell_box }
GK['strap_layers'].each { |ln| fr_grid += drawn(ln).data & cell_box }
out(fr_grid.merged, 'FR.grid', grid_txt)
