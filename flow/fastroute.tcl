# Global routing layers

# Derate met1 harder than the platform
# Every pin is reached through a met1 pad, which the global router does not count. At the platform's
# 0.2 it gave met1 long runs through the pin tracks, and detailed routing met them as met1 shorts.
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2-met5 0.3

# Set the clock and signal layers
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
