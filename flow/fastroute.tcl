# Global routing layers

# Take 30% off each layer's capacity. With the cell-grid tracks this cut the
# routing time of other sg13g2 blocks to a third.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
