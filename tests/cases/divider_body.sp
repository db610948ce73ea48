* resistor divider with a known midpoint, and a parameter read back through a source
vsupply top 0 1.8
rtop top mid 3k
rbottom mid 0 1k
vscale scale 0 {ratio}
rscale scale 0 1meg
.control
op
let v_mid = v(mid)
let scale = v(scale)
echo "v_mid = $&v_mid"
echo "scale = $&scale"
.endc
.end
