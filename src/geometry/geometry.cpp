// Layout geometry
#include "geometry/geometry.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <tuple>

namespace ilkeep::geometry {

Rect Rect::spanning(Coord xa, Coord ya, Coord xb, Coord yb)
{
    return {std::min(xa, xb), std::min(ya, yb), std::max(xa, xb), std::max(ya, yb)};
}

Rect Rect::centred(Point centre, Coord width, Coord height)
{
    if (width % 2 != 0 || height % 2 != 0)
        throw std::invalid_argument("a centred rectangle needs an even width and height in nm");
    return {centre.x - width / 2, centre.y - height / 2, centre.x + width / 2, centre.y + height / 2};
}

bool Rect::contains(const Rect& other) const
{
    return x0 <= other.x0 && y0 <= other.y0 && x1 >= other.x1 && y1 >= other.y1;
}

bool Rect::overlaps(const Rect& other) const
{
    return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
}

Rect Rect::united(const Rect& other) const
{
    return {std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1), std::max(y1, other.y1)};
}

Rect Rect::expanded(Coord dx, Coord dy) const
{
    return {x0 - dx, y0 - dy, x1 + dx, y1 + dy};
}

Rect Rect::moved(Coord dx, Coord dy) const
{
    return {x0 + dx, y0 + dy, x1 + dx, y1 + dy};
}

bool Rect::operator==(const Rect& other) const
{
    return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
}

bool Layer::operator<(const Layer& other) const
{
    return std::tie(number, datatype) < std::tie(other.number, other.datatype);
}

namespace {

struct OrientationEntry {
    Orientation orientation;
    const char* name;
    bool reflect;
    int angle;
};

constexpr OrientationEntry orientation_table[] = {
    {Orientation::N, "N", false, 0},    {Orientation::W, "W", false, 90},
    {Orientation::S, "S", false, 180},  {Orientation::E, "E", false, 270},
    {Orientation::FS, "FS", true, 0},   {Orientation::FE, "FE", true, 90},
    {Orientation::FN, "FN", true, 180}, {Orientation::FW, "FW", true, 270},
};

const OrientationEntry& entry_of(Orientation orientation)
{
    for (const auto& entry : orientation_table)
        if (entry.orientation == orientation)
            return entry;
    throw std::logic_error("unknown orientation");
}

Point rotate(Point point, int angle)
{
    switch (angle) {
    case 0: return point;
    case 90: return {-point.y, point.x};
    case 180: return {-point.x, -point.y};
    case 270: return {point.y, -point.x};
    default: throw std::invalid_argument("angle must be a multiple of 90 degrees");
    }
}

}  // namespace

const char* orientation_name(Orientation orientation)
{
    return entry_of(orientation).name;
}

Orientation orientation_from_name(const std::string& name)
{
    for (const auto& entry : orientation_table)
        if (name == entry.name)
            return entry.orientation;
    throw std::invalid_argument("unknown orientation '" + name + "'");
}

bool Transform::reflected() const
{
    return entry_of(orientation).reflect;
}

int Transform::angle_degrees() const
{
    return entry_of(orientation).angle;
}

Transform Transform::from_parts(bool reflect, int angle_degrees, Point offset)
{
    int angle = ((angle_degrees % 360) + 360) % 360;
    for (const auto& entry : orientation_table)
        if (entry.reflect == reflect && entry.angle == angle)
            return {entry.orientation, offset};
    throw std::invalid_argument("angle must be a multiple of 90 degrees");
}

Point Transform::apply(Point point) const
{
    if (reflected())
        point.y = -point.y;
    point = rotate(point, angle_degrees());
    return {point.x + offset.x, point.y + offset.y};
}

Rect Transform::apply(const Rect& rect) const
{
    Point a = apply(Point{rect.x0, rect.y0});
    Point b = apply(Point{rect.x1, rect.y1});
    return Rect::spanning(a.x, a.y, b.x, b.y);
}

Transform Transform::then(const Transform& outer) const
{
    // Compose by where the unit vectors and the origin land.
    Point origin = outer.apply(apply(Point{0, 0}));
    Point x_axis = outer.apply(apply(Point{1, 0}));
    Point y_axis = outer.apply(apply(Point{0, 1}));
    Point ex{x_axis.x - origin.x, x_axis.y - origin.y};
    Point ey{y_axis.x - origin.x, y_axis.y - origin.y};
    for (const auto& entry : orientation_table) {
        Transform candidate{entry.orientation, {0, 0}};
        if (candidate.apply(Point{1, 0}) == ex && candidate.apply(Point{0, 1}) == ey)
            return {entry.orientation, origin};
    }
    throw std::logic_error("transform composition left the eight orientations");
}

void Cell::add(const Layer& layer, const Rect& rect, const std::string& net, bool pin)
{
    if (rect.empty())
        throw std::invalid_argument("cell " + name_ + ": empty rectangle on layer " + layer.name);
    shapes_.push_back({layer, rect, net, pin});
}

void Cell::add_label(const Layer& layer, Point position, const std::string& text)
{
    labels_.push_back({layer, position, text});
}

void Cell::add_instance(const Cell& cell, const Transform& transform)
{
    instances_.push_back({&cell, transform});
}

std::vector<Shape> Cell::flattened() const
{
    std::vector<Shape> result = shapes_;
    for (const auto& instance : instances_) {
        for (auto shape : instance.cell->flattened()) {
            shape.rect = instance.transform.apply(shape.rect);
            result.push_back(shape);
        }
    }
    return result;
}

std::vector<Shape> Cell::on_layer(const Layer& layer) const
{
    std::vector<Shape> result;
    for (const auto& shape : flattened())
        if (shape.layer == layer)
            result.push_back(shape);
    return result;
}

Rect Cell::bounding_box() const
{
    auto shapes = flattened();
    if (shapes.empty())
        throw std::logic_error("cell " + name_ + " has no shapes");
    Rect box = shapes.front().rect;
    for (const auto& shape : shapes)
        box = box.united(shape.rect);
    return box;
}

Coord from_um(double value_um)
{
    double nm = value_um * static_cast<double>(nm_per_um);
    Coord rounded = static_cast<Coord>(std::llround(nm));
    if (std::fabs(nm - static_cast<double>(rounded)) > 1e-6)
        throw std::invalid_argument("length " + std::to_string(value_um) + " um is not a whole number of nm");
    return rounded;
}

Coord from_um_on_grid(double value_um, Coord grid_nm)
{
    Coord nm = 0;
    try {
        nm = from_um(value_um);
    } catch (const std::invalid_argument&) {
        throw std::invalid_argument("not a whole number of nm");
    }
    if (nm % grid_nm != 0)
        throw std::invalid_argument("off the " + std::to_string(grid_nm) + " nm grid");
    return nm;
}

Coord round_up(Coord value, Coord step)
{
    return (value + step - 1) / step * step;
}

std::string um_text(Coord value_nm)
{
    char buffer[64];
    bool negative = value_nm < 0;
    Coord magnitude = negative ? -value_nm : value_nm;
    std::snprintf(buffer, sizeof buffer, "%s%lld.%03lld", negative ? "-" : "", static_cast<long long>(magnitude / nm_per_um),
                  static_cast<long long>(magnitude % nm_per_um));
    std::string text = buffer;
    while (text.back() == '0')
        text.pop_back();
    if (text.back() == '.')
        text.pop_back();
    return text;
}

}  // namespace ilkeep::geometry
