# halec with its bottom edge 160 um above the die's, its origin on the site rows and on the metal3 tracks
place_macro -macro_name u_halec -location {140.76 160.48} -orientation R0
