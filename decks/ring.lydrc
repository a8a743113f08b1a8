<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>skbias ring rule</description>
 <category>drc</category>
 <autorun>false</autorun>
 <show-in-menu>false</show-in-menu>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# ring: every p-well over nBuLay that holds Activ is a hole in NWell, nBuLay lies under the whole hole,
# and NWell over nBuLay surrounds the hole at least nmosi.d wide.

RULE = 'ring'
# %include isolation.drc

ring_width = rule('nmosi.d')
gap_width = rule('NW.b')

each_cell do |wells|
  both = wells.nwell.and(wells.nbulay)

  # p-wells with NMOS or taps over nBuLay (Iso-PWell-Activ of the kit's nmosi rules) that are no hole
  iso_activ = wells.activ.and(wells.nbulay).not(wells.nwell)
  narrow_gaps = wells.nwell.sized(gap_width).sized(-gap_width).not(wells.nwell)
  wells.pwell.interacting(iso_activ).data.each do |polygon|
    region = RBA::Region.new(polygon)
    outside = region - wells.nwell_holes.data
    next if outside.is_empty?
    COUNTS['pwells'] += 1
    over = region & wells.nbulay.data
    gaps = narrow_gaps.data & region
    opening = gaps.is_empty? ? '' : " through an NWell gap at #{where(gaps.bbox)}"
    finding(wells.name, "p-well over nBuLay at #{where(over.bbox)} is not enclosed by NWell and opens to the " \
                        "substrate#{opening}", over, gaps)
  end

  # holes over nBuLay: nBuLay under all of the hole, and a full ring of NWell over nBuLay
  wells.hole_outlines.interacting(wells.nbulay).data.each do |outline|
    COUNTS['pwells'] += 1
    outline_region = RBA::Region.new(outline)
    uncovered = outline_region - wells.nwell.data - wells.nbulay.data
    thin = outline_region.sized((ring_width / DBU).round) - outline_region - both.data
    faults = []
    unless uncovered.is_empty?
      faults << "no nBuLay under #{format('%.2f', uncovered.area * DBU * DBU)} um2 of it at #{where(uncovered.bbox)}"
    end
    faults << "NWell over nBuLay narrower than nmosi.d = #{ring_width} um at #{where(thin.bbox)}" unless thin.is_empty?
    next if faults.empty?
    finding(wells.name, "isolated p-well at #{where(outline)}: #{faults.join('; ')}", uncovered, thin)
  end
end
]]></text>
</klayout-macro>
