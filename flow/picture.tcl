# picture of the routed layout

read_db $::env(RESULTS_DIR)/5_route.odb

# draw cells and signal wires, without the supply grid
save_image -width 500 -display_option {Nets/Power false} -display_option {Nets/Ground false} \
  $::env(RESULTS_DIR)/haglane_layout.png
