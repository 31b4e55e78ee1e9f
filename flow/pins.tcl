lassign [ord::get_die_area] left bottom right top

# DRIVER LEGS
set_io_pin_constraint -region top:$left-$right -pin_names [get_ports {pu[*] pd[*]}]

# REPLICA AND COMPARATOR
set_io_pin_constraint -region bottom:$left-$right -pin_names [get_ports {cal_pu[*] cal_pd[*] cal_en cal_leg cal_swap cmp_clk cmp_out}]

# DATA PATH, POST SELECTS, WEIGHTS AND RECEIVER
set_io_pin_constraint -region right:$bottom-$top -pin_names [get_ports {word[*] ps[*] w0e[*] w1e[*] w2e[*] lane_en rx_word[*] rx_valid rx_margin[*] margin_valid}]

# CLOCK, RESET AND REGISTER PORT
set_io_pin_constraint -region left:$bottom-$top -pin_names [get_ports {clk rst_n psel penable pwrite paddr[*] pwdata[*] prdata[*]}]

# BACK-CHANNEL
set_io_pin_constraint -region right:$bottom-$top -pin_names [get_ports {bc_in}]
