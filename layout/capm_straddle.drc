# capm.10: no nwell, diff, tap, poly, li or metal1 edge may straddle a MIM's capm edge
source($input)
threads(1)
deep

capm = polygons(89, 44)
layers = {
  "nwell" => polygons(64, 20), "diff" => polygons(65, 20), "tap" => polygons(65, 44),
  "poly" => polygons(66, 20), "li" => polygons(67, 20), "metal1" => polygons(68, 20)
}

found = []
layers.each do |name, layer|
  crossing = capm.edges.and(layer)
  found << "#{crossing.count} capm edge segments over #{name}" if crossing.count > 0
end

if found.empty?
  puts "capm.10: #{capm.count} MIM shapes in #{$input}, none straddles a lower layer"
else
  raise "capm.10 in #{$input}: " + found.join(", ")
end
