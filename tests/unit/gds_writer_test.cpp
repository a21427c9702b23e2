// GDSII writer tests
#include <cstdint>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "geometry/geometry.hpp"
#include "writers/writers.hpp"

namespace ilkeep::writers {
namespace {

using geometry::Cell;
using geometry::Layer;
using geometry::Orientation;

struct Record {
    std::uint16_t type = 0;
    std::string payload;
};

const Layer metal1{8, 0, "Metal1"};
const Layer metal1_text{8, 25, "Metal1.text"};

std::string gds_bytes(const std::vector<const Cell*>& cells)
{
    std::ostringstream out(std::ios::binary);
    write_gds(out, "ilkeep_unit", cells);
    return out.str();
}

std::uint32_t unsigned_at(const std::string& bytes, std::size_t at, int count)
{
    std::uint32_t value = 0;
    for (int i = 0; i < count; ++i)
        value = (value << 8) | static_cast<unsigned char>(bytes[at + i]);
    return value;
}

std::int32_t int32_at(const std::string& bytes, std::size_t at)
{
    return static_cast<std::int32_t>(unsigned_at(bytes, at, 4));
}

std::vector<Record> records_of(const std::string& bytes)
{
    std::vector<Record> records;
    std::size_t at = 0;
    while (at < bytes.size()) {
        if (bytes.size() - at < 4)
            throw std::runtime_error("GDSII stream ends inside a record header");
        std::size_t length = unsigned_at(bytes, at, 2);
        if (length < 4 || at + length > bytes.size())
            throw std::runtime_error("GDSII record length " + std::to_string(length) + " runs past the stream");
        records.push_back({static_cast<std::uint16_t>(unsigned_at(bytes, at + 2, 2)), bytes.substr(at + 4, length - 4)});
        at += length;
    }
    return records;
}

std::vector<Record> records_of_type(const std::vector<Record>& records, std::uint16_t type)
{
    std::vector<Record> found;
    for (const auto& record : records)
        if (record.type == type)
            found.push_back(record);
    return found;
}

std::string bytes_of(std::initializer_list<int> values)
{
    std::string bytes;
    for (int value : values)
        bytes.push_back(static_cast<char>(value));
    return bytes;
}

// Known encodings

TEST(GdsReal, OneHasExponentSixtyFive)
{
    EXPECT_EQ(gds_real(1.0), 0x4110000000000000u);
}

TEST(GdsReal, NinetyAndOneEighty)
{
    EXPECT_EQ(gds_real(90.0), 0x425A000000000000u);
    EXPECT_EQ(gds_real(180.0), 0x42B4000000000000u);
}

TEST(GdsReal, ZeroIsAllZeroBits)
{
    EXPECT_EQ(gds_real(0.0), 0u);
}

// The 56-bit mantissa holds each double exactly. Writers that truncate the
// decimal value instead store ...A7EF and ...5A52, one or two units lower.
TEST(GdsReal, DatabaseUnitsAreTheExactDoubles)
{
    EXPECT_EQ(gds_real(1e-3), 0x3E4189374BC6A7F0u);
    EXPECT_EQ(gds_real(1e-9), 0x3944B82FA09B5A54u);
}

TEST(GdsReal, NegativeSetsSignBit)
{
    EXPECT_EQ(gds_real(-1.0), 0xC110000000000000u);
}

// Stream layout

TEST(GdsWriter, SameCellGivesSameBytes)
{
    Cell cell("one_rect");
    cell.add(metal1, {0, 0, 480, 2940});
    EXPECT_EQ(gds_bytes({&cell}), gds_bytes({&cell}));
}

TEST(GdsWriter, StartsWithHeaderAndEndsWithEndlib)
{
    Cell cell("one_rect");
    cell.add(metal1, {0, 0, 480, 2940});
    std::string bytes = gds_bytes({&cell});
    ASSERT_GE(bytes.size(), 10u);
    EXPECT_EQ(bytes.substr(0, 6), bytes_of({0x00, 0x06, 0x00, 0x02, 0x02, 0x58}));
    EXPECT_EQ(bytes.substr(bytes.size() - 4), bytes_of({0x00, 0x04, 0x04, 0x00}));
}

TEST(GdsWriter, UnitsRecordHoldsBothUnits)
{
    Cell cell("one_rect");
    cell.add(metal1, {0, 0, 480, 2940});
    auto units = records_of_type(records_of(gds_bytes({&cell})), 0x0305);
    ASSERT_EQ(units.size(), 1u);
    EXPECT_EQ(units.front().payload,
              bytes_of({0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0, 0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54}));
}

TEST(GdsWriter, BoundaryHoldsFiveClosedPoints)
{
    Cell cell("one_rect");
    cell.add(metal1, {-10, 20, 480, 2940});
    auto records = records_of(gds_bytes({&cell}));
    ASSERT_EQ(records_of_type(records, 0x0800).size(), 1u);
    auto xy = records_of_type(records, 0x1003);
    ASSERT_EQ(xy.size(), 1u);
    const std::string& points = xy.front().payload;
    ASSERT_EQ(points.size(), 5u * 8u);
    EXPECT_EQ(points.substr(0, 8), points.substr(32, 8));
    std::vector<std::int32_t> expected = {-10, 20, 480, 20, 480, 2940, -10, 2940, -10, 20};
    for (std::size_t i = 0; i < expected.size(); ++i)
        EXPECT_EQ(int32_at(points, 4 * i), expected[i]) << "value " << i;
}

TEST(GdsWriter, LabelStringIsPaddedToEvenLength)
{
    Cell cell("labelled");
    cell.add(metal1, {0, 0, 480, 2940});
    cell.add_label(metal1_text, {240, 1470}, "VDD");
    auto strings = records_of_type(records_of(gds_bytes({&cell})), 0x1906);
    ASSERT_EQ(strings.size(), 1u);
    EXPECT_EQ(strings.front().payload, std::string("VDD\0", 4));
}

TEST(GdsWriter, FlippedNorthInstanceWritesReflectionAndAngle)
{
    Cell child("child");
    child.add(metal1, {0, 0, 480, 2940});
    Cell parent("parent");
    parent.add_instance(child, {Orientation::FN, {960, 0}});
    auto records = records_of(gds_bytes({&parent}));

    auto strans = records_of_type(records, 0x1A01);
    ASSERT_EQ(strans.size(), 1u);
    EXPECT_EQ(strans.front().payload, bytes_of({0x80, 0x00}));
    auto angle = records_of_type(records, 0x1C05);
    ASSERT_EQ(angle.size(), 1u);
    EXPECT_EQ(angle.front().payload, bytes_of({0x42, 0xB4, 0x00, 0x00, 0x00, 0x00, 0x00, 0x00}));
}

TEST(GdsWriter, PlacedCellComesFirst)
{
    Cell child("child");
    child.add(metal1, {0, 0, 480, 2940});
    Cell parent("parent");
    parent.add_instance(child, {Orientation::N, {0, 0}});
    auto names = records_of_type(records_of(gds_bytes({&parent})), 0x0606);
    ASSERT_EQ(names.size(), 2u);
    EXPECT_EQ(names[0].payload, std::string("child\0", 6));
    EXPECT_EQ(names[1].payload, "parent");
}

TEST(GdsWriter, CoordinateAtThirtyTwoBitLimitsIsWritten)
{
    Cell cell("edge");
    cell.add(metal1, {-2147483648LL, 0, 2147483647LL, 100});
    std::ostringstream out(std::ios::binary);
    EXPECT_NO_THROW(write_gds(out, "ilkeep_unit", {&cell}));
}

TEST(GdsWriter, CoordinateBeyondThirtyTwoBitsThrows)
{
    Cell cell("huge");
    cell.add(metal1, {0, 0, 2147483648LL, 100});
    std::ostringstream out(std::ios::binary);
    EXPECT_THROW(write_gds(out, "ilkeep_unit", {&cell}), std::out_of_range);

    Cell low("low");
    low.add(metal1, {-2147483649LL, 0, 0, 100});
    EXPECT_THROW(write_gds(out, "ilkeep_unit", {&low}), std::out_of_range);
}

}  // namespace
}  // namespace ilkeep::writers
