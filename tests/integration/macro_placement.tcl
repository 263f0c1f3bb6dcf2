# halec with its bottom edge 160 um above the die's
place_macro -macro_name u_halec -location {140 160} -orientation R0
