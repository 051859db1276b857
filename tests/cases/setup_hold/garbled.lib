/* a made-up library cut off inside a group */
library ("garbled") {
    time_unit : "1ns";
    cell ("rcsff_1") {
        pin ("D") {
            direction : input ) ;
