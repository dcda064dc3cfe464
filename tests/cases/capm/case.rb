# A 10 um MIM with a metal1 strip either across its edge ($straddle = "1") or wholly beside it
layout = RBA::Layout.new
layout.dbu = 0.001
top = layout.create_cell("case")
capm = layout.layer(89, 44)
metal1 = layout.layer(68, 20)
top.shapes(capm).insert(RBA::Box.new(0, 0, 10000, 10000))
if $straddle == "1"
  top.shapes(metal1).insert(RBA::Box.new(8000, 4000, 12000, 5000))
else
  top.shapes(metal1).insert(RBA::Box.new(11000, 4000, 15000, 5000))
end
layout.write($out)
