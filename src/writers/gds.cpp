// GDSII writer
#include <cmath>
#include <set>
#include <stdexcept>

#include "writers/writers.hpp"

namespace ilkeep::writers {

namespace {

enum Record : std::uint16_t {
    HEADER = 0x0002,
    BGNLIB = 0x0102,
    LIBNAME = 0x0206,
    UNITS = 0x0305,
    ENDLIB = 0x0400,
    BGNSTR = 0x0502,
    STRNAME = 0x0606,
    ENDSTR = 0x0700,
    BOUNDARY = 0x0800,
    SREF = 0x0A00,
    TEXT = 0x0C00,
    LAYER = 0x0D02,
    DATATYPE = 0x0E02,
    XY = 0x1003,
    ENDEL = 0x1100,
    SNAME = 0x1206,
    TEXTTYPE = 0x1602,
    PRESENTATION = 0x1701,
    STRING = 0x1906,
    STRANS = 0x1A01,
    ANGLE = 0x1C05,
};

class RecordWriter {
public:
    explicit RecordWriter(std::ostream& out) : out_(out) {}

    void begin(Record record, std::size_t payload)
    {
        std::size_t length = payload + 4;
        if (length > 0xFFFF)
            throw std::length_error("GDSII record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(record);
    }

    void empty(Record record) { begin(record, 0); }

    void int16s(Record record, const std::vector<int>& values)
    {
        begin(record, values.size() * 2);
        for (int value : values)
            put16(static_cast<std::uint16_t>(static_cast<std::int16_t>(value)));
    }

    void int32s(Record record, const std::vector<std::int64_t>& values)
    {
        begin(record, values.size() * 4);
        for (auto value : values) {
            if (value > INT32_MAX || value < INT32_MIN)
                throw std::out_of_range("coordinate outside the GDSII range");
            put32(static_cast<std::uint32_t>(static_cast<std::int32_t>(value)));
        }
    }

    void reals(Record record, const std::vector<double>& values)
    {
        begin(record, values.size() * 8);
        for (double value : values) {
            std::uint64_t bits = gds_real(value);
            put32(static_cast<std::uint32_t>(bits >> 32));
            put32(static_cast<std::uint32_t>(bits & 0xFFFFFFFFu));
        }
    }

    void text(Record record, const std::string& value)
    {
        std::string padded = value;
        if (padded.size() % 2 != 0)
            padded.push_back('\0');
        begin(record, padded.size());
        out_.write(padded.data(), static_cast<std::streamsize>(padded.size()));
    }

private:
    void put16(std::uint16_t value)
    {
        char bytes[2] = {static_cast<char>(value >> 8), static_cast<char>(value & 0xFF)};
        out_.write(bytes, 2);
    }

    void put32(std::uint32_t value)
    {
        put16(static_cast<std::uint16_t>(value >> 16));
        put16(static_cast<std::uint16_t>(value & 0xFFFF));
    }

    std::ostream& out_;
};

std::vector<int> time_fields(const GdsTime& time)
{
    std::vector<int> one = {time.year, time.month, time.day, time.hour, time.minute, time.second};
    std::vector<int> both = one;
    both.insert(both.end(), one.begin(), one.end());
    return both;
}

void write_structure(RecordWriter& writer, const geometry::Cell& cell, const GdsTime& time)
{
    writer.int16s(BGNSTR, time_fields(time));
    writer.text(STRNAME, cell.name());

    // Write shapes as closed five-point boundaries
    for (const auto& shape : cell.shapes()) {
        const auto& r = shape.rect;
        writer.empty(BOUNDARY);
        writer.int16s(LAYER, {shape.layer.number});
        writer.int16s(DATATYPE, {shape.layer.datatype});
        writer.int32s(XY, {r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0});
        writer.empty(ENDEL);
    }

    // Write labels
    for (const auto& label : cell.labels()) {
        writer.empty(TEXT);
        writer.int16s(LAYER, {label.layer.number});
        writer.int16s(TEXTTYPE, {label.layer.datatype});
        writer.int16s(PRESENTATION, {0x0005});
        writer.int32s(XY, {label.position.x, label.position.y});
        writer.text(STRING, label.text);
        writer.empty(ENDEL);
    }

    // Write instances
    for (const auto& instance : cell.instances()) {
        writer.empty(SREF);
        writer.text(SNAME, instance.cell->name());
        const auto& transform = instance.transform;
        if (transform.reflected() || transform.angle_degrees() != 0) {
            writer.int16s(STRANS, {transform.reflected() ? 0x8000 : 0});
            if (transform.angle_degrees() != 0)
                writer.reals(ANGLE, {static_cast<double>(transform.angle_degrees())});
        }
        writer.int32s(XY, {transform.offset.x, transform.offset.y});
        writer.empty(ENDEL);
    }
    writer.empty(ENDSTR);
}

void collect(const geometry::Cell* cell, std::vector<const geometry::Cell*>& order, std::set<const geometry::Cell*>& seen)
{
    if (seen.count(cell))
        return;
    for (const auto& instance : cell->instances())
        collect(instance.cell, order, seen);
    seen.insert(cell);
    order.push_back(cell);
}

}  // namespace

std::uint64_t gds_real(double value)
{
    if (value == 0.0)
        return 0;
    std::uint64_t sign = value < 0 ? 1 : 0;
    double magnitude = std::fabs(value);
    int exponent = 64;
    while (magnitude >= 1.0) {
        magnitude /= 16.0;
        ++exponent;
    }
    while (magnitude < 1.0 / 16.0) {
        magnitude *= 16.0;
        --exponent;
    }
    if (exponent < 0 || exponent > 127)
        throw std::out_of_range("value outside the GDSII real range");
    auto mantissa = static_cast<std::uint64_t>(std::llround(magnitude * 72057594037927936.0));  // 2^56
    if (mantissa >> 56) {
        mantissa >>= 4;
        ++exponent;
    }
    return (sign << 63) | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
}

void write_gds(std::ostream& out, const std::string& library, const std::vector<const geometry::Cell*>& cells,
               const GdsTime& time)
{
    RecordWriter writer(out);
    writer.int16s(HEADER, {600});
    writer.int16s(BGNLIB, time_fields(time));
    writer.text(LIBNAME, library);

    // Set 1 nm database units, 0.001 of the 1 um user unit
    writer.reals(UNITS, {1e-3, 1e-9});

    // Write each structure after the ones it places
    std::vector<const geometry::Cell*> order;
    std::set<const geometry::Cell*> seen;
    for (const auto* cell : cells)
        collect(cell, order, seen);
    for (const auto* cell : order)
        write_structure(writer, *cell, time);
    writer.empty(ENDLIB);
    if (!out)
        throw std::runtime_error("GDSII output failed");
}

}  // namespace ilkeep::writers
