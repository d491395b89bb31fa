* only comments: no subckt
* the second line

