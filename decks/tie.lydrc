<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>skbias tie rule</description>
 <category>drc</category>
 <autorun>false</autorun>
 <show-in-menu>false</show-in-menu>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# tie: every isolated p-well reaches a p-well bias net, and every NWell over nBuLay an n-well bias net,
# through a contacted tap and the metal above it. Labels on the wells themselves do not count.

RULE = 'tie'
# %include isolation.drc

def judge(wells, polygon, kind, biases)
  COUNTS[kind] += 1
  layer = kind == 'pwells' ? wells.pwell : wells.nwell
  net = wells.net_of(layer, polygon)
  names = net ? wells.names_on(net) : []
  reached = names.empty? ? 'no labelled net' : names.join(', ')
  well = kind == 'pwells' ? 'isolated p-well' : 'NWell over nBuLay'
  if (names & biases).empty?
    finding(wells.name, "#{well} at #{where(polygon)} reaches no #{biases.join(' or ')} net through a tap " \
                        "(reaches #{reached})", RBA::Region.new(polygon))
  elsif BIAS_PINS && (wells.top_names_on(net) & biases).empty?
    finding(wells.name, "#{well} at #{where(polygon)} reaches #{(names & biases).join(', ')} only inside cells, " \
                        "not at a top-level pin", RBA::Region.new(polygon))
  end
end

each_cell do |wells|
  # an isolated p-well is a hole in NWell over nBuLay (iso_pwell in the kit's LVS)
  wells.nwell_holes.interacting(wells.nbulay).data.each do |polygon|
    judge(wells, polygon, 'pwells', PWELL_BIAS)
  end

  wells.nwell.interacting(wells.nbulay).data.each do |polygon|
    judge(wells, polygon, 'nwells', NWELL_BIAS)
  end
end
]]></text>
</klayout-macro>
