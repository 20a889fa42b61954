// ---------------------------------------------------------------------------
// test_benchmark.cpp  reading the batch decks' sweep files
// ---------------------------------------------------------------------------
#include <array>
#include <cstdio>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/fixture.h"
#include "support.h"

// defined in commands_benchmark.cpp, which has no header of its own
namespace gadrive::cli {
std::vector<std::array<double, 3>> read_batch_sweep(const std::string& path, size_t points);
}

using gadrive::characterise::write_text;
using gadrive::cli::read_batch_sweep;
using gadrive::test::contains;
using gadrive::test::error_of;
using gadrive::test::fresh_folder;

namespace {

const std::string header = " v-sweep             vsense#branch       v(pad_n)           \n";

// wrdata rows as ngspice writes them with numdgt=12
std::string rows_text(size_t count) {
  std::string text;
  for (size_t k = 0; k < count; ++k) {
    char line[128];
    double level = -3.3 + 0.1 * static_cast<double>(k);
    std::snprintf(line, sizeof line, "% .12e % .12e % .12e \n", level, 1e-3 * level,
                  level - 1e-9);
    text += line;
  }
  return text;
}

std::string sweep_file(const std::string& name, const std::string& text) {
  std::string path = fresh_folder("benchmark", name) + "/sweep.txt";
  write_text(path, text);
  return path;
}

}  // namespace

TEST(BatchSweep, ReadsEveryRow) {
  auto rows = read_batch_sweep(sweep_file("reads", header + rows_text(100)), 100);
  ASSERT_EQ(rows.size(), 100u);
  EXPECT_DOUBLE_EQ(rows[0][0], -3.3);
  EXPECT_DOUBLE_EQ(rows[0][1], -3.3e-3);
  EXPECT_NEAR(rows[99][0], 6.6, 1e-12);
  EXPECT_NEAR(rows[99][2], 6.6 - 1e-9, 1e-12);
}

TEST(BatchSweep, MissingFileFails) {
  std::string folder = fresh_folder("benchmark", "missing");
  EXPECT_TRUE(contains(error_of([&] { read_batch_sweep(folder + "/sweep.txt", 100); }),
                       "no batch output"));
}

TEST(BatchSweep, ShortFileFails) {
  std::string path = sweep_file("short", header + rows_text(99));
  EXPECT_TRUE(contains(error_of([&] { read_batch_sweep(path, 100); }), "99 points, expected 100"));
}

TEST(BatchSweep, LongFileFails) {
  std::string path = sweep_file("long", header + rows_text(101));
  EXPECT_TRUE(contains(error_of([&] { read_batch_sweep(path, 100); }), "101 points"));
}

TEST(BatchSweep, EmptyFileFails) {
  std::string path = sweep_file("empty", "");
  EXPECT_TRUE(contains(error_of([&] { read_batch_sweep(path, 100); }), "empty"));
}

TEST(BatchSweep, OtherHeaderFails) {
  std::string path = sweep_file("header", " v-sweep v(pad_n) vsense#branch\n" + rows_text(100));
  EXPECT_TRUE(contains(error_of([&] { read_batch_sweep(path, 100); }), "unexpected header"));
}

TEST(BatchSweep, GarbledLineFails) {
  std::string text = rows_text(100);
  text.replace(text.find("\n") + 1, 4, "nan ");
  std::string path = sweep_file("garbled", header + text);
  EXPECT_TRUE(contains(error_of([&] { read_batch_sweep(path, 100); }), "line 3"));
}

TEST(BatchSweep, TruncatedLineFails) {
  std::string text = rows_text(100);
  text = "-3.300000000000e+00 -3.3000\n" + text.substr(text.find('\n') + 1);
  std::string path = sweep_file("truncated", header + text);
  EXPECT_TRUE(contains(error_of([&] { read_batch_sweep(path, 100); }), "line 2"));
}

TEST(BatchSweep, ExtraColumnFails) {
  std::string text = rows_text(100);
  text.insert(text.find("\n"), " 1.0");
  std::string path = sweep_file("extra", header + text);
  EXPECT_TRUE(contains(error_of([&] { read_batch_sweep(path, 100); }), "more than three numbers"));
}
