# Global routing layers and capacity
# Metal2 keeps half its tracks for pin access, which pushes long wires up to Metal3 to Metal5.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
