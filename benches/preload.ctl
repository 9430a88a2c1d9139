*ng_script
* ----------------------------------------------------------------------------
* preload.ctl  storage nodes of the array at the preload check
* ----------------------------------------------------------------------------

* first timepoint at or after tpreload, from the stimulus file
let preload_index = 0
while time[preload_index] < tpreload
  let preload_index = preload_index + 1
end

let q = vector(256)
let qb = vector(256)
let cell = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q[cell] = v(xdut.xarray.xr{$row}c{$col}.q)[preload_index]
    let qb[cell] = v(xdut.xarray.xr{$row}c{$col}.qb)[preload_index]
    let cell = cell + 1
  end
end

* written from a plot of its own, then back to the transient
set preload_nodes = $curplot
setplot new
let cell = vector(256)
let q = {$preload_nodes}.q
let qb = {$preload_nodes}.qb
wrdata preload.dat q qb
setplot $preload_nodes
