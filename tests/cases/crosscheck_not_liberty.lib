/* Not Liberty: the crosscheck CLI must name this file and exit 2. */
library ("broken") {
    cell ("ec_c2_1") {
        pin ("A") { direction : input
