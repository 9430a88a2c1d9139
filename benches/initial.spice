* ----------------------------------------------------------------------------
* initial.spice  start state of the macro's latches
* ----------------------------------------------------------------------------

