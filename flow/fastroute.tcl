# ==============================================================================
# fastroute.tcl  global routing layers and their capacity adjustments
# ==============================================================================

# Routing layers
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Capacity adjustments
# M2 carries the pins' access wires of every cell row, and the detailed
# router's first pass left most of its violations there (end-of-line keep-out
# and spacing), so global routing is given half of M2 against a quarter of
# the layers above.
set_global_routing_layer_adjustment M2 0.5
set_global_routing_layer_adjustment M3-$::env(MAX_ROUTING_LAYER) 0.25
