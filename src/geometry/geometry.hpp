// Layout geometry
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace ilkeep::geometry {

using Coord = std::int64_t;

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
};

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    static Rect spanning(Coord xa, Coord ya, Coord xb, Coord yb);
    static Rect centred(Point centre, Coord width, Coord height);

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Coord area() const { return width() * height(); }
    Point centre() const { return {(x0 + x1) / 2, (y0 + y1) / 2}; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool contains(const Rect& other) const;
    bool overlaps(const Rect& other) const;
    Rect united(const Rect& other) const;
    Rect expanded(Coord dx, Coord dy) const;
    Rect moved(Coord dx, Coord dy) const;
    bool operator==(const Rect& other) const;
};

struct Layer {
    int number = 0;
    int datatype = 0;
    std::string name;
    bool operator==(const Layer& other) const { return number == other.number && datatype == other.datatype; }
    bool operator<(const Layer& other) const;
};

// LEF and DEF orientation names
enum class Orientation { N, W, S, E, FN, FW, FS, FE };

const char* orientation_name(Orientation orientation);
Orientation orientation_from_name(const std::string& name);

// Reflect about the x axis first, then rotate counter-clockwise, then move, as GDSII does.
struct Transform {
    Orientation orientation = Orientation::N;
    Point offset;

    bool reflected() const;
    int angle_degrees() const;
    Point apply(Point point) const;
    Rect apply(const Rect& rect) const;
    Transform then(const Transform& outer) const;
    static Transform from_parts(bool reflect, int angle_degrees, Point offset);
};

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;
    bool pin = false;
};

struct Label {
    Layer layer;
    Point position;
    std::string text;
};

class Cell;

struct Instance {
    const Cell* cell = nullptr;
    Transform transform;
};

class Cell {
public:
    explicit Cell(std::string name) : name_(std::move(name)) {}

    const std::string& name() const { return name_; }
    const std::vector<Shape>& shapes() const { return shapes_; }
    const std::vector<Label>& labels() const { return labels_; }
    const std::vector<Instance>& instances() const { return instances_; }

    void add(const Layer& layer, const Rect& rect, const std::string& net = "", bool pin = false);
    void add_label(const Layer& layer, Point position, const std::string& text);
    void add_instance(const Cell& cell, const Transform& transform);

    // Return every shape of this cell and its instances in this cell's frame.
    std::vector<Shape> flattened() const;
    std::vector<Shape> on_layer(const Layer& layer) const;
    Rect bounding_box() const;

private:
    std::string name_;
    std::vector<Shape> shapes_;
    std::vector<Label> labels_;
    std::vector<Instance> instances_;
};

// Units of the generator: 1 nm, written to GDSII as 0.001 um
constexpr Coord nm_per_um = 1000;

Coord from_um(double value_um);

// Convert a length that must lie on the grid; throws std::invalid_argument saying which way it fails.
Coord from_um_on_grid(double value_um, Coord grid_nm);

Coord round_up(Coord value, Coord step);
std::string um_text(Coord value_nm);

}  // namespace ilkeep::geometry
