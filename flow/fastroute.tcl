# ==============================================================================
# fastroute.tcl : global routing layers and capacity
# ==============================================================================

# A third of the capacity is held back, so that the tighter tracks of
# make_tracks.tcl leave the detailed router room.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
