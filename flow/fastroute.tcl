# ----------------------------------------------------------------------------
# fastroute.tcl  --  global routing layers and capacity
# ----------------------------------------------------------------------------
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Every pin via lands on Metal2, so its capacity is cut further and vertical
# wires move up to Metal4.
set_global_routing_layer_adjustment Metal2 0.8

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
