<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>skbias leak rule</description>
 <category>drc</category>
 <autorun>false</autorun>
 <show-in-menu>false</show-in-menu>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# leak: no net carries both a bias label and a rail label. The substrate counts as a rail, because a
# p-well open to it is shorted to whatever biases the substrate, labelled or not.

RULE = 'leak'
# %include isolation.drc

each_cell do |wells|
  substrate = {}
  wells.pwell_sub.data.each do |polygon|
    net = wells.net_of(wells.pwell_sub, polygon)
    (substrate[net] ||= RBA::Region.new).insert(polygon) if net
  end

  wells.labels.select { |label| label[:net] && BIAS.include?(label[:name]) }.group_by { |label| label[:net] }
       .each do |net, bias_labels|
    COUNTS['nets'] += 1
    names = wells.names_on(net)
    rails = names & RAILS
    rails << SUBSTRATE if substrate.key?(net)
    next if rails.empty?

    bias_label = bias_labels.first
    markers = [wells.label_shape(bias_label)]
    rail_label = wells.labels.find { |label| label[:net] == net && RAILS.include?(label[:name]) }
    if rail_label
      markers << wells.label_shape(rail_label)
    else
      inside = substrate[net] & wells.extent.data
      markers << (inside.is_empty? ? substrate[net] : inside)
    end
    finding(wells.name, "#{(names & BIAS).join(', ')} joined to #{rails.join(', ')}: #{bias_label[:name]} at " \
                        "(#{um(bias_label[:point].x)}, #{um(bias_label[:point].y)})", *markers)
  end
end
]]></text>
</klayout-macro>
