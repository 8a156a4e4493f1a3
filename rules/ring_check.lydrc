<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Mesoring ring check</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>
# Run with: klayout -b -r rules/ring_check.lydrc -rd input=CELL.gds -rd report=CELL.lyrdb

source($input)
report("Mesoring ring check", $report)
deep
verbose(false)

# LAYERS, AS THE KIT NAMES THEM
activ_drw = input(1, 0)
gatpoly_drw = input(5, 0)
cont_drw = input(6, 0)
metal1_drw = input(8, 0)
metal1_text = labels(8, 25)
psd_drw = input(14, 0)
nwell_drw = input(31, 0)

# DERIVED
pactiv = activ_drw.and(psd_drw)
nactiv = activ_drw.not(psd_drw)
ptap = pactiv.not(nwell_drw).not(gatpoly_drw)
ntap = nactiv.and(nwell_drw).not(gatpoly_drw)
ngate = gatpoly_drw.and(nactiv).not(nwell_drw)
pgate = gatpoly_drw.and(pactiv).and(nwell_drw)
boundary = extent

# GATES IN RING HOLES
ngate.not_inside(ptap.holes).output("ring.nmos", "NMOS gate not in a hole of a closed ptap region")
pgate.not_inside(ntap.holes).output("ring.pmos", "PMOS gate not in a hole of a closed ntap region inside NWell")

# EVERY CELL HAS BOTH TIES
(ptap.is_empty? ? boundary : boundary.not(boundary)).output("ring.no_ptap", "no ptap region in the cell")
(ntap.is_empty? ? boundary : boundary.not(boundary)).output("ring.no_ntap", "no ntap region in the cell")

# RINGS REACH THEIR RAILS THROUGH CONT AND METAL1
connect(ptap, cont_drw)
connect(ntap, cont_drw)
connect(cont_drw, metal1_drw)
connect(metal1_drw, metal1_text)
netlist

wrong_ptap = polygon_layer
wrong_ntap = polygon_layer
l2n = l2n_data
l2n.netlist.top_circuit.each_net do |net|
  ptap_shapes = l2n.shapes_of_net(net, ptap.data, true)
  ntap_shapes = l2n.shapes_of_net(net, ntap.data, true)
  wrong_ptap.data.insert(ptap_shapes) if !ptap_shapes.is_empty? &amp;&amp; net.name != "VSS"
  wrong_ntap.data.insert(ntap_shapes) if !ntap_shapes.is_empty? &amp;&amp; net.name != "VDD"
end
wrong_ptap.output("ring.vss", "ptap region not on the net labelled VSS through Cont and Metal1")
wrong_ntap.output("ring.vdd", "ntap region not on the net labelled VDD through Cont and Metal1")
 </text>
</klayout-macro>
