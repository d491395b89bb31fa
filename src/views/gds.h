#pragma once
// Minimal GDSII reader for flat cells: boundaries (as bounding rectangles of rectilinear
// polygons split into rectangles) and texts, with layer and datatype. Enough for the checks
// on our own generated cells; a hierarchical or non-rectilinear input is refused.
#include "util/rect.h"
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace senrec {
struct GdsText { int layer, datatype; std::string text; double x, y; };
struct GdsCell {
    std::string name;
    std::map<std::pair<int, int>, std::vector<Rect>> shapes;  // (layer, datatype) -> rectangles
    std::vector<GdsText> texts;
};
// Reads the cell `cell` of a GDS file (all cells if a cell has references: refused).
GdsCell read_gds_cell(const std::string& path, const std::string& cell);
// The pins drawn on `layer`: its pin shapes (datatype 2) joined into connected pieces, each
// piece named by the labels (datatype 25) that fall on it: label -> its pieces' rectangles
std::map<std::string, std::vector<std::vector<Rect>>> labelled_pieces(const GdsCell& g, int layer);
}  // namespace senrec
