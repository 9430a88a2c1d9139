*ng_script
* ----------------------------------------------------------------------------
* cells.ctl  storage nodes of the array at one timepoint
* ----------------------------------------------------------------------------

* cells_index (timepoint) and cells_file (table) are set by the caller
let q = vector(256)
let qb = vector(256)
let cell = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let q[cell] = v(xdut.xcore.xarray_xr{$row}c{$col}_q)[cells_index]
    let qb[cell] = v(xdut.xcore.xarray_xr{$row}c{$col}_qb)[cells_index]
    let cell = cell + 1
  end
end

* written from a plot of its own, then back to the transient
set cells_nodes = $curplot
setplot new
let cell = vector(256)
let q = {$cells_nodes}.q
let qb = {$cells_nodes}.qb
wrdata $cells_file q qb
setplot $cells_nodes
