# routing layers and their capacity
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25

# Global routing sees half of the M2 and M3 tracks, so that more wires are
# moved up and the detailed router meets fewer end-of-line conflicts near the
# cell pins, where most of its first-pass violations lie.
set_global_routing_layer_adjustment M2-M3 0.5

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
