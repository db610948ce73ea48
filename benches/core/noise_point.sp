* Held noise points, one .noise run each, from noise_point.inc
.include noise_point.inc
.end
