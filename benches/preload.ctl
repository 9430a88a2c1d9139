*ng_script
* ----------------------------------------------------------------------------
* preload.ctl  storage nodes of the array at the preload check
* ----------------------------------------------------------------------------

* first timepoint at or after tpreload, from the stimulus file
let cells_index = 0
while time[cells_index] < tpreload
  let cells_index = cells_index + 1
end

set cells_file = preload.dat
source benches/cells.ctl
