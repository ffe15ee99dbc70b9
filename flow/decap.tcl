# decaps go in before detailed routing so that the router sees their metal1;
# placed after routing they meet the routes. the narrow fill cells close the
# gaps that no decap fits, which filler_placement otherwise stops on
filler_placement {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement
