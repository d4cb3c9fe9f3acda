hoist array leakage against drain voltage and temperature
.include corner.spice
.option gmin=1e-15

VSENSE sense 0 1.0
xarray sense 0 hoist_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(VSENSE)

* I(V) AT 0, 27 AND 90 C
foreach celsius 0 27 90
  option temp = $celsius
  dc VSENSE 0.4 1.0 0.01
  let i_pa = -i(VSENSE) * 1e12
  wrdata iv_{$celsius}c.txt i_pa
  meas dc i_0v5 find i_pa at=0.5
  meas dc i_0v75 find i_pa at=0.75
  meas dc i_1v0 find i_pa at=1.0
  set i_0v5_{$celsius} = "$&i_0v5"
  set i_0v75_{$celsius} = "$&i_0v75"
  set i_1v0_{$celsius} = "$&i_1v0"
end

* SLOPE FROM RUNS 1 K APART
* Taken at 0.75 V, the middle of the discharge.
foreach celsius 1 91
  option temp = $celsius
  dc VSENSE 0.7 0.8 0.05
  let i_pa = -i(VSENSE) * 1e12
  meas dc i_0v75 find i_pa at=0.75
  set i_0v75_{$celsius} = "$&i_0v75"
end
let slope_0c = ($i_0v75_1 / $i_0v75_0 - 1) * 100
let slope_90c = ($i_0v75_91 / $i_0v75_90 - 1) * 100
let ratio_1v0 = $i_1v0_90 / $i_1v0_0

echo "i_0c_1v0_pa = $i_1v0_0"
echo "i_0c_0v5_pa = $i_0v5_0"
echo "i_27c_1v0_pa = $i_1v0_27"
echo "i_27c_0v5_pa = $i_0v5_27"
echo "i_90c_1v0_pa = $i_1v0_90"
echo "i_90c_0v5_pa = $i_0v5_90"
echo "ratio_90c_0c_1v0 = $&ratio_1v0"
echo "slope_0c_pct_per_k = $&slope_0c"
echo "slope_90c_pct_per_k = $&slope_90c"
.endc
.end
