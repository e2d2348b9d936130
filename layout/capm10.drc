# capm.10 of the SKY130 KLayout DRC deck (sky130A.lydrc), which signoff's DRC decks leave out.
# The layers and the six expressions are the deck's own. Run in batch:
#   klayout -b -rd input=CHANNEL.gds -rd report=REPORT.xml -r layout/capm10.drc

source($input)
report("capm.10 of the SKY130 KLayout DRC deck", $report)
deep
threads(1)

# LAYERS
diff = input(65, 20)
tap = polygons(65, 44)
nwell = polygons(64, 20)
poly = polygons(66, 20)
li_wildcard = "67/0-4,6-43,45-*"
m1_wildcard = "68/0-4,6-43,45-*"
li = polygons(li_wildcard)
m1 = polygons(m1_wildcard)
capm = polygons(89, 44)

# CAPM.10
capm.and(nwell).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle nwell")
capm.and(diff).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle diff")
capm.and(tap).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle tap")
capm.and(poly).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle poly")
capm.and(li).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle li")
capm.and(m1).edges.not(capm.edges).output("capm.10", "capm.10 : capm must not straddle m1")
