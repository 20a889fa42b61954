// ---------------------------------------------------------------------------
// test_ibis.cpp  IBIS writer, reader, interpolation, playback and JSON
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <utility>
#include <stdexcept>
#include <string>
#include <vector>

#include "ibis/interpolate.h"
#include "ibis/json.h"
#include "ibis/model.h"
#include "ibis/playback.h"
#include "ibis/reader.h"
#include "ibis/syntax.h"
#include "ibis/writer.h"
#include "support.h"

namespace gadrive::ibis {
namespace {

using gadrive::test::contains;

const std::string cases = std::string(GADRIVE_SOURCE_DIR) + "/tests/cases/ibis/";

// ---------------------------------------------------------------------------
// sample data
// ---------------------------------------------------------------------------
// rows at start, start + step, ...; currents differ per column and row
IvTable table_of(size_t rows, double start, double step, double scale) {
  IvTable table;
  for (size_t row = 0; row < rows; ++row) {
    double voltage = start + step * static_cast<double>(row);
    table.voltage.push_back(voltage);
    table.current.push_back({scale * (voltage + 0.123457), 0.8 * scale * (voltage + 0.234567),
                             1.3 * scale * (voltage + 0.345678)});
  }
  return table;
}

Model output_model() {
  Model model;
  model.name        = "gpiov2_dm6_fast";
  model.model_type  = "I/O";
  model.description = {
      "Drive mode 6, slow_h = 0, selected by dm_h = 110 with oe_n = 0 and hld_h_n = 1, "
      "which also covers the vectors with inp_dis = 1 and ib_mode_sel = 0 or 1",
      "Second line of the description.",
  };
  model.c_comp            = {4.52345e-12, 4.12345e-12, 4.98765e-12};
  model.temperature_range = {25.0, 100.0, -40.0};
  model.voltage_range     = {3.3, 3.0, 3.6};
  model.vinl              = {0.8, 0.7, 0.9};
  model.vinh              = {2.0, 1.9, 2.1};
  model.pulldown          = table_of(21, -3.3, 0.495, 0.0412345);
  model.pullup            = table_of(17, -3.3, 0.61875, -0.0387654);
  model.gnd_clamp         = table_of(9, -3.3, 0.4125, 1.23456e-3);
  model.power_clamp       = table_of(9, -3.3, 0.4125, -1.11111e-3);
  model.has_ramp          = true;
  model.ramp.dv_rise      = {1.98, 1.80, 2.16};
  model.ramp.dt_rise      = {512.345e-12, 705.432e-12, 374.321e-12};
  model.ramp.dv_fall      = {1.97, 1.79, 2.15};
  model.ramp.dt_fall      = {498.765e-12, 689.012e-12, 365.432e-12};
  model.ramp.r_load       = 50.0;
  return model;
}

Model input_model() {
  Model model;
  model.name        = "gpiov2_input";
  model.model_type  = "Input";
  model.polarity    = "";
  model.enable      = "";
  model.c_comp      = {1.5e-12, NAN, NAN};
  model.vinl        = {0.8, NAN, NAN};
  model.vinh        = {2.0, NAN, NAN};
  model.gnd_clamp   = table_of(5, -3.3, 0.825, 2.0e-3);
  model.power_clamp = table_of(5, -3.3, 0.825, -2.0e-3);
  return model;
}

File sample_file() {
  File file;
  file.file_name = "gpiov2.ibs";
  file.file_rev  = "0.1";
  file.source    = "ngspice 45 simulations of the sky130_fd_io__top_gpiov2 transistor netlist at "
                   "the tt, ss and ff process corners, die only, without package parasitics.";
  file.notes = {
      "The die is characterised without its package.",
      "",
      "Each model covers every drive-mode vector that gives the same final driver, and the "
      "description above the model lists the vectors so that a board designer can find the "
      "configuration that was measured.",
  };
  file.component    = "sky130_fd_io__top_gpiov2";
  file.manufacturer = "SkyWater Technology";
  file.pins         = {
      {"PAD", "PAD", "gpiov2_pad"},
      {"VDDIO", "VDDIO", "POWER"},
      {"VSSIO", "VSSIO", "GND"},
  };
  file.selectors = {{"gpiov2_pad",
                     {{"gpiov2_dm6_fast", "Push-pull output, fast slew"},
                      {"gpiov2_input", "Input buffer only"}}}};
  file.models = {output_model(), input_model()};
  return file;
}

// V-t table from 0 in equal steps; voltages differ per column and row
Waveform waveform_of(size_t rows, double step, double v_fixture, double swing) {
  Waveform waveform;
  waveform.v_fixture = {v_fixture, 0.9 * v_fixture, 1.1 * v_fixture};
  double count       = static_cast<double>(rows);
  for (size_t row = 0; row < rows; ++row) {
    double index = static_cast<double>(row);
    waveform.time.push_back(step * index);
    waveform.voltage.push_back({v_fixture + swing * (index + 0.123457) / count,
                                v_fixture + 0.9 * swing * (index + 0.234567) / count,
                                v_fixture + 1.1 * swing * (index + 0.345678) / count});
  }
  return waveform;
}

// one segment of a staged driver: its own pull tables, C_comp of zero
Model stage_model(const std::string& name, double scale) {
  Model model;
  model.name       = name;
  model.model_type = "I/O";
  model.c_comp     = {0.0, 0.0, 0.0};
  model.pulldown   = table_of(11, -3.3, 0.99, 0.0123457 * scale);
  model.pullup     = table_of(11, -3.3, 0.99, -0.0112345 * scale);
  model.rising     = {waveform_of(20, 50e-12, 0.0, 0.4 * scale)};
  model.falling    = {waveform_of(20, 50e-12, 3.3, -0.4 * scale)};
  return model;
}

// the sample file with V-t tables on the output model and two scheduled stages
File staged_file() {
  File   file = sample_file();
  Model& top  = file.models[0];
  top.rising  = {waveform_of(40, 25e-12, 0.0, 1.65), waveform_of(30, 50e-12, 3.3, -1.2)};
  top.falling = {waveform_of(35, 25e-12, 3.3, -1.6)};
  top.rising[1].c_fixture        = 3e-12;
  top.rising[1].voltage[5][max]  = NAN;
  top.falling[0].v_fixture[min]  = NAN;
  top.falling[0].voltage[0][min] = NAN;
  top.driver_schedule = {
      {"gpiov2_dm6_fast_s1", 0.0, NAN, 0.0, NAN},
      {"gpiov2_dm6_fast_s2", 1.25e-9, 3.5e-9, NAN, 2.75e-9},
  };
  file.models.push_back(stage_model("gpiov2_dm6_fast_s1", 1.0));
  file.models.push_back(stage_model("gpiov2_dm6_fast_s2", 2.5));
  return file;
}

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream       stream(text);
  std::string              line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "";
}

// ---------------------------------------------------------------------------
// comparison within the printed precision
// ---------------------------------------------------------------------------
void expect_close(double expected, double actual, const std::string& where) {
  if (std::isnan(expected)) {
    EXPECT_TRUE(std::isnan(actual)) << where;
    return;
  }
  EXPECT_NEAR(expected, actual, 5e-6 * std::fabs(expected) + 1e-300) << where;
}

void expect_close(const Triple& expected, const Triple& actual, const std::string& where) {
  for (int column : {typ, min, max})
    expect_close(expected[column], actual[column], where + " " + column_names[column]);
}

void expect_close(const IvTable& expected, const IvTable& actual, const std::string& where) {
  ASSERT_EQ(expected.voltage.size(), actual.voltage.size()) << where;
  ASSERT_EQ(expected.current.size(), actual.current.size()) << where;
  for (size_t row = 0; row < expected.voltage.size(); ++row) {
    expect_close(expected.voltage[row], actual.voltage[row], where + " voltage");
    expect_close(expected.current[row], actual.current[row], where + " row " + std::to_string(row));
  }
}

void expect_close(const Waveform& expected, const Waveform& actual, const std::string& where) {
  expect_close(expected.r_fixture, actual.r_fixture, where + " R_fixture");
  expect_close(expected.v_fixture, actual.v_fixture, where + " V_fixture");
  expect_close(expected.c_fixture, actual.c_fixture, where + " C_fixture");
  ASSERT_EQ(expected.time.size(), actual.time.size()) << where;
  ASSERT_EQ(expected.voltage.size(), actual.voltage.size()) << where;
  for (size_t row = 0; row < expected.time.size(); ++row) {
    expect_close(expected.time[row], actual.time[row], where + " time");
    expect_close(expected.voltage[row], actual.voltage[row], where + " row " + std::to_string(row));
  }
}

void expect_close(const std::vector<Waveform>& expected, const std::vector<Waveform>& actual,
                  const std::string& where) {
  ASSERT_EQ(expected.size(), actual.size()) << where;
  for (size_t index = 0; index < expected.size(); ++index)
    expect_close(expected[index], actual[index], where + " " + std::to_string(index + 1));
}

void expect_close(const std::vector<ScheduleRow>& expected, const std::vector<ScheduleRow>& actual,
                  const std::string& where) {
  ASSERT_EQ(expected.size(), actual.size()) << where;
  for (size_t index = 0; index < expected.size(); ++index) {
    const ScheduleRow& left  = expected[index];
    const ScheduleRow& right = actual[index];
    EXPECT_EQ(left.model, right.model) << where;
    expect_close(left.rise_on_dly, right.rise_on_dly, where + " " + left.model + " Rise_on_dly");
    expect_close(left.rise_off_dly, right.rise_off_dly, where + " " + left.model + " Rise_off_dly");
    expect_close(left.fall_on_dly, right.fall_on_dly, where + " " + left.model + " Fall_on_dly");
    expect_close(left.fall_off_dly, right.fall_off_dly, where + " " + left.model + " Fall_off_dly");
  }
}

void expect_close(const File& expected, const File& actual) {
  EXPECT_EQ(expected.ibis_version, actual.ibis_version);
  EXPECT_EQ(expected.file_name, actual.file_name);
  EXPECT_EQ(expected.file_rev, actual.file_rev);
  EXPECT_EQ(expected.source, actual.source);
  EXPECT_EQ(expected.notes, actual.notes);
  EXPECT_EQ(expected.component, actual.component);
  EXPECT_EQ(expected.manufacturer, actual.manufacturer);

  ASSERT_EQ(expected.pins.size(), actual.pins.size());
  for (size_t index = 0; index < expected.pins.size(); ++index) {
    EXPECT_EQ(expected.pins[index].name, actual.pins[index].name);
    EXPECT_EQ(expected.pins[index].signal, actual.pins[index].signal);
    EXPECT_EQ(expected.pins[index].model, actual.pins[index].model);
  }

  ASSERT_EQ(expected.selectors.size(), actual.selectors.size());
  for (size_t index = 0; index < expected.selectors.size(); ++index) {
    const auto& left  = expected.selectors[index];
    const auto& right = actual.selectors[index];
    EXPECT_EQ(left.name, right.name);
    ASSERT_EQ(left.entries.size(), right.entries.size());
    for (size_t entry = 0; entry < left.entries.size(); ++entry) {
      EXPECT_EQ(left.entries[entry].model, right.entries[entry].model);
      EXPECT_EQ(left.entries[entry].description, right.entries[entry].description);
    }
  }

  ASSERT_EQ(expected.models.size(), actual.models.size());
  for (size_t index = 0; index < expected.models.size(); ++index) {
    const Model& left  = expected.models[index];
    const Model& right = actual.models[index];
    EXPECT_EQ(left.name, right.name);
    EXPECT_EQ(left.model_type, right.model_type);
    EXPECT_EQ(left.polarity, right.polarity);
    EXPECT_EQ(left.enable, right.enable);
    EXPECT_EQ(left.description, right.description);
    expect_close(left.c_comp, right.c_comp, left.name + " C_comp");
    expect_close(left.temperature_range, right.temperature_range, left.name + " temperature");
    expect_close(left.voltage_range, right.voltage_range, left.name + " voltage");
    expect_close(left.vinl, right.vinl, left.name + " Vinl");
    expect_close(left.vinh, right.vinh, left.name + " Vinh");
    expect_close(left.pulldown, right.pulldown, left.name + " pulldown");
    expect_close(left.pullup, right.pullup, left.name + " pullup");
    expect_close(left.gnd_clamp, right.gnd_clamp, left.name + " GND clamp");
    expect_close(left.power_clamp, right.power_clamp, left.name + " POWER clamp");
    EXPECT_EQ(left.has_ramp, right.has_ramp);
    if (left.has_ramp) {
      expect_close(left.ramp.dv_rise, right.ramp.dv_rise, left.name + " dV rise");
      expect_close(left.ramp.dt_rise, right.ramp.dt_rise, left.name + " dt rise");
      expect_close(left.ramp.dv_fall, right.ramp.dv_fall, left.name + " dV fall");
      expect_close(left.ramp.dt_fall, right.ramp.dt_fall, left.name + " dt fall");
      expect_close(left.ramp.r_load, right.ramp.r_load, left.name + " R_load");
    }
    expect_close(left.rising, right.rising, left.name + " [Rising Waveform]");
    expect_close(left.falling, right.falling, left.name + " [Falling Waveform]");
    expect_close(left.driver_schedule, right.driver_schedule, left.name + " [Driver Schedule]");
  }
}

// smallest file that the writer and reader accept, with one table
std::string minimal_text(const std::string& table_rows) {
  return "[IBIS Ver] 7.1\n"
         "[File Name] small.ibs\n"
         "[File Rev] 1\n"
         "[Component] part\n"
         "[Manufacturer] maker\n"
         "[Pin] signal_name model_name\n"
         "1 PAD buffer\n"
         "[Model] buffer\n"
         "Model_type Output\n"
         "[Pulldown]\n" +
         table_rows + "[End]\n";
}

// rows of a V-t table at 0, 1n, 2n, ...
std::string waveform_rows_text(size_t rows) {
  std::string text = "[Rising Waveform]\nR_fixture = 50\nV_fixture = 0\n";
  for (size_t row = 0; row < rows; ++row)
    text += std::to_string(row) + "n " + std::to_string(row) + "m NA NA\n";
  return text;
}

std::string rows_text(size_t rows) {
  std::string text;
  for (size_t row = 0; row < rows; ++row)
    text += std::to_string(static_cast<int>(row) - 50) + " " + std::to_string(row) + "m NA NA\n";
  return text;
}

// a case file's text with some of its lines, by number, replaced
std::string case_with_lines(const std::string& name,
                            const std::vector<std::pair<int, std::string>>& changes) {
  std::ifstream stream(cases + name, std::ios::binary);
  std::string   result;
  std::string   line;
  for (int index = 1; std::getline(stream, line); ++index) {
    for (const auto& [number, text] : changes)
      if (number == index) line = text;
    result += line + "\n";
  }
  return result;
}

std::string case_with_line(const std::string& name, int number, const std::string& text) {
  return case_with_lines(name, {{number, text}});
}

// ---------------------------------------------------------------------------
// numbers
// ---------------------------------------------------------------------------
TEST(IbisNumber, FormatsWithScalingLetters) {
  EXPECT_EQ(format_number(0.0), "0");
  EXPECT_EQ(format_number(-0.0), "0");
  EXPECT_EQ(format_number(3.3), "3.3");
  EXPECT_EQ(format_number(50.0), "50");
  EXPECT_EQ(format_number(-40.0), "-40");
  EXPECT_EQ(format_number(-0.5), "-500m");
  EXPECT_EQ(format_number(-0.0412345), "-41.2345m");
  EXPECT_EQ(format_number(0.0012345678), "1.23457m");
  EXPECT_EQ(format_number(2e-6), "2u");
  EXPECT_EQ(format_number(3.25e-9), "3.25n");
  EXPECT_EQ(format_number(1.5e-12), "1.5p");
  EXPECT_EQ(format_number(5e-15), "5f");
  EXPECT_EQ(format_number(7e3), "7k");
  EXPECT_EQ(format_number(1234567.0), "1.23457M");
  EXPECT_EQ(format_number(2.5e9), "2.5G");
  EXPECT_EQ(format_number(4e12), "4T");
  EXPECT_EQ(format_number(123.456e12), "123.456T");
  EXPECT_EQ(format_number(NAN), "NA");
}

TEST(IbisNumber, RoundingCarriesIntoTheNextLetter) {
  EXPECT_EQ(format_number(0.99999999), "1");
  EXPECT_EQ(format_number(999999.9), "1M");
  EXPECT_EQ(format_number(-999.9999999e-6), "-1m");
  EXPECT_EQ(format_number(1.0 / 3.0), "333.333m");
}

TEST(IbisNumber, BeyondTheLettersUsesAnExponent) {
  EXPECT_EQ(format_number(1e-18), "1e-18");
  EXPECT_EQ(format_number(-2.5e15), "-2.5e+15");
  EXPECT_THROW(format_number(INFINITY), std::runtime_error);
}

TEST(IbisNumber, ParsesEachScalingLetter) {
  const std::pair<char, double> letters[] = {
      {'T', 1e12}, {'G', 1e9}, {'M', 1e6},  {'k', 1e3},   {'m', 1e-3},
      {'u', 1e-6}, {'n', 1e-9}, {'p', 1e-12}, {'f', 1e-15},
  };
  for (const auto& [letter, scale] : letters) {
    auto value = parse_number(std::string("2.5") + letter);
    ASSERT_TRUE(value.has_value()) << letter;
    EXPECT_DOUBLE_EQ(*value, 2.5 * scale) << letter;
    auto negative = parse_number(std::string("-4") + letter);
    ASSERT_TRUE(negative.has_value()) << letter;
    EXPECT_DOUBLE_EQ(*negative, -4.0 * scale) << letter;
  }
}

TEST(IbisNumber, UpperCaseMIsMegaAndLowerCaseIsMilli) {
  EXPECT_DOUBLE_EQ(*parse_number("1M"), 1e6);
  EXPECT_DOUBLE_EQ(*parse_number("1m"), 1e-3);
  EXPECT_DOUBLE_EQ(*parse_number("1MA"), 1e6);
  EXPECT_DOUBLE_EQ(*parse_number("1mA"), 1e-3);
}

TEST(IbisNumber, ParsesUnitsExponentsAndNA) {
  EXPECT_DOUBLE_EQ(*parse_number("1.5pF"), 1.5e-12);
  EXPECT_DOUBLE_EQ(*parse_number("50ohms"), 50.0);
  EXPECT_DOUBLE_EQ(*parse_number("3.3V"), 3.3);
  EXPECT_DOUBLE_EQ(*parse_number("+1e3"), 1000.0);
  EXPECT_DOUBLE_EQ(*parse_number("-2.5E-3"), -2.5e-3);
  EXPECT_DOUBLE_EQ(*parse_number(".5"), 0.5);
  EXPECT_DOUBLE_EQ(*parse_number("1e-3m"), 1e-6);
  EXPECT_TRUE(std::isnan(*parse_number("NA")));
  EXPECT_TRUE(std::isnan(*parse_number("na")));
}

TEST(IbisNumber, RejectsGarbage) {
  const char* tokens[] = {"", "-", ".", "abc", "1.2.3", "1x2", "--1", "inf", "nan", "1m2", "NAN",
                          "5%"};
  for (const char* token : tokens)
    EXPECT_FALSE(parse_number(token).has_value()) << token;
}

TEST(IbisNumber, FormatThenParseKeepsSixDigits) {
  const double values[] = {1.0,       -3.14159265,    0.0412345678, 9.87654321e-13,
                           6.02214e8, 1.23456789e-15, 7.7e12};
  for (double value : values)
    EXPECT_NEAR(*parse_number(format_number(value)), value, 5e-6 * std::fabs(value)) << value;
}

TEST(IbisNumber, WrapsAtWordBoundaries) {
  auto lines = wrap_words("alpha beta gamma delta", 11);
  EXPECT_EQ(lines, (std::vector<std::string>{"alpha beta", "gamma delta"}));
  EXPECT_EQ(wrap_words("", 10), (std::vector<std::string>{""}));
  EXPECT_EQ(wrap_words("unbreakable_word", 5), (std::vector<std::string>{"unbreakable_word"}));
  EXPECT_EQ(normalise_text("  two \t words \n"), "two words");
  EXPECT_EQ(keyword_key("GND_Clamp "), "gnd clamp");
}

// ---------------------------------------------------------------------------
// writer
// ---------------------------------------------------------------------------
TEST(IbisWriter, WritesKeywordsInOrder) {
  std::string text = write_ibis(sample_file());
  const char* keywords[] = {
      "[IBIS Ver]          7.1",
      "[File Name]         gpiov2.ibs",
      "[File Rev]          0.1",
      "[Source]",
      "[Notes]",
      "[Component]         sky130_fd_io__top_gpiov2",
      "[Manufacturer]      SkyWater Technology",
      "[Package]",
      "R_pkg               0             NA            NA",
      "[Pin]  signal_name  model_name",
      "PAD    PAD          gpiov2_pad",
      "[Model Selector]    gpiov2_pad",
      "gpiov2_dm6_fast     Push-pull output, fast slew",
      "[Model]             gpiov2_dm6_fast",
      "Model_type          I/O",
      "Polarity            Non-Inverting",
      "Enable              Active-Low",
      "Vinl = 800m",
      "Vinh = 2",
      "C_comp              4.52345p      4.12345p      4.98765p",
      "[Model Spec]",
      "Vinl                800m          700m          900m",
      "[Temperature Range] 25            100           -40",
      "[Voltage Range]     3.3           3             3.6",
      "[Pulldown]",
      "[Pullup]",
      "[GND Clamp]",
      "[POWER Clamp]",
      "[Ramp]",
      "dV/dt_r",
      "dV/dt_f",
      "R_load = 50",
      "[Model]             gpiov2_input",
      "[End]",
  };
  size_t position = 0;
  for (const char* keyword : keywords) {
    size_t found = text.find(keyword, position);
    ASSERT_NE(found, std::string::npos) << keyword;
    position = found;
  }
  EXPECT_EQ(text.substr(text.size() - 6), "[End]\n");
  EXPECT_EQ(text.rfind("[IBIS Ver]", 0), 0u);
}

TEST(IbisWriter, IdenticalBytesFromRunToRun) {
  File first  = sample_file();
  File second = sample_file();
  EXPECT_EQ(write_ibis(first), write_ibis(second));
  EXPECT_EQ(write_ibis(first), write_ibis(first));
}

TEST(IbisWriter, NoLineOverEightyCharacters) {
  std::string text = write_ibis(sample_file());
  for (const auto& line : lines_of(text)) {
    EXPECT_LE(line.size(), max_line_length) << line;
    EXPECT_TRUE(line.empty() || line.back() != ' ') << line;
  }

  // the long description is wrapped into comment lines right below [Model]
  auto lines = lines_of(text);
  auto model = std::find(lines.begin(), lines.end(), "[Model]             gpiov2_dm6_fast");
  ASSERT_NE(model, lines.end());
  EXPECT_EQ((model + 1)->rfind("| Drive mode 6", 0), 0u);
  EXPECT_EQ((model + 2)->rfind("|   ", 0), 0u);
}

TEST(IbisWriter, TablesAlignInColumns) {
  std::string text  = write_ibis(sample_file());
  auto        lines = lines_of(text);
  auto        table = std::find(lines.begin(), lines.end(), "[Pulldown]");
  ASSERT_NE(table, lines.end());
  EXPECT_EQ(*(table + 1), "| voltage           I(typ)        I(min)        I(max)");
  EXPECT_EQ(*(table + 2), "-3.3                -130.983m     -101.121m     -158.366m");
}

TEST(IbisWriter, RampIsWrittenAsRatios) {
  std::string text = write_ibis(sample_file());
  std::string rise = "dV/dt_r             1.98/512.345p     1.8/705.432p      2.16/374.321p";
  std::string fall = "dV/dt_f             1.97/498.765p     1.79/689.012p     2.15/365.432p";
  EXPECT_TRUE(contains(text, rise));
  EXPECT_TRUE(contains(text, fall));
}

TEST(IbisWriter, LeavesOutWhatIsAbsent) {
  File        file  = sample_file();
  std::string text  = write_ibis(file);
  size_t      input = text.find("[Model]             gpiov2_input");
  ASSERT_NE(input, std::string::npos);
  std::string section = text.substr(input);

  EXPECT_FALSE(contains(section, "[Pulldown]"));
  EXPECT_FALSE(contains(section, "[Pullup]"));
  EXPECT_FALSE(contains(section, "[Ramp]"));
  EXPECT_FALSE(contains(section, "[Model Spec]"));
  EXPECT_FALSE(contains(section, "[Temperature Range]"));
  EXPECT_FALSE(contains(section, "Polarity"));
  EXPECT_TRUE(contains(section, "C_comp              1.5p          NA            NA"));
  EXPECT_TRUE(contains(section, "[GND Clamp]"));

  file.models[1].vinl = na_triple();
  file.models[1].vinh = na_triple();
  text                = write_ibis(file);
  section             = text.substr(text.find("[Model]             gpiov2_input"));
  EXPECT_FALSE(contains(section, "Vinl"));
  EXPECT_FALSE(contains(section, "Vinh"));
}

TEST(IbisWriter, HundredRowsPassAndHundredOneFail) {
  File file                   = sample_file();
  file.models[0].pulldown     = table_of(100, -5.0, 0.1, 0.01);
  std::string text            = write_ibis(file);
  EXPECT_TRUE(contains(text, "[Pulldown]"));

  file.models[0].pulldown = table_of(101, -5.0, 0.1, 0.01);
  std::string message     = message_of([&] { write_ibis(file); });
  EXPECT_TRUE(contains(message, "101 rows")) << message;
}

TEST(IbisWriter, RejectsMalformedTables) {
  File file = sample_file();
  file.models[0].pullup.current.pop_back();
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "current rows"));

  file = sample_file();
  std::swap(file.models[0].gnd_clamp.voltage[3], file.models[0].gnd_clamp.voltage[4]);
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "do not increase"));

  file                                  = sample_file();
  file.models[0].power_clamp.voltage[2] = file.models[0].power_clamp.voltage[1];
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "do not increase"));

  file                    = sample_file();
  file.models[0].pulldown = table_of(1, 0.0, 1.0, 1.0);
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "fewer than 2"));
}

TEST(IbisWriter, RejectsFieldsIbisCannotHold) {
  File file = sample_file();
  file.pins[0].model = "no_such_model";
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "unknown model"));

  file                 = sample_file();
  file.models[0].name  = "two words";
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "whitespace"));

  file       = sample_file();
  file.notes = {"a bar | would start a comment"};
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "comment character"));

  file           = sample_file();
  file.component = std::string(70, 'c');
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "over 80"));
}

TEST(IbisWriter, ScheduleFollowsModelSpecAndWaveformsFollowRamp) {
  std::string text       = write_ibis(staged_file());
  const char* keywords[] = {
      "[Model]             gpiov2_dm6_fast",
      "[Model Spec]",
      "[Driver Schedule]",
      "| Model_name        Rise_on_dly   Rise_off_dly  Fall_on_dly   Fall_off_dly",
      "gpiov2_dm6_fast_s1  0             NA            0             NA",
      "gpiov2_dm6_fast_s2  1.25n         3.5n          NA            2.75n",
      "[Temperature Range]",
      "[Pulldown]",
      "[Ramp]",
      "[Rising Waveform]",
      "R_fixture = 50",
      "V_fixture = 0",
      "V_fixture_min = 0",
      "V_fixture_max = 0",
      "| time              V(typ)        V(min)        V(max)",
      "[Rising Waveform]",
      "V_fixture = 3.3",
      "V_fixture_min = 2.97",
      "V_fixture_max = 3.63",
      "C_fixture = 3p",
      "[Falling Waveform]",
      "V_fixture = 3.3",
      "V_fixture_max = 3.63",
      "[Model]             gpiov2_input",
      "[Model]             gpiov2_dm6_fast_s1",
      "[Rising Waveform]",
      "[Falling Waveform]",
      "[End]",
  };
  size_t position = 0;
  for (const char* keyword : keywords) {
    size_t found = text.find(keyword, position);
    ASSERT_NE(found, std::string::npos) << keyword;
    position = found;
  }

  // C_fixture only when non-zero, V_fixture_min only when not NA
  size_t first   = text.find("[Rising Waveform]");
  size_t second  = text.find("[Rising Waveform]", first + 1);
  size_t falling = text.find("[Falling Waveform]");
  size_t input   = text.find("[Model]             gpiov2_input");
  EXPECT_FALSE(contains(text.substr(first, second - first), "C_fixture"));
  EXPECT_FALSE(contains(text.substr(falling, input - falling), "V_fixture_min"));

  for (const auto& line : lines_of(text)) EXPECT_LE(line.size(), max_line_length) << line;
}

TEST(IbisWriter, WaveformRowsAlignWithNA) {
  Waveform waveform;
  waveform.v_fixture = {0.0, NAN, NAN};
  waveform.time      = {0.0, 1.5e-9};
  waveform.voltage   = {{0.0, NAN, 0.1}, {1.65, 1.5, 1.8}};
  File file              = sample_file();
  file.models[0].falling = {waveform};
  auto lines = lines_of(write_ibis(file));
  auto table = std::find(lines.begin(), lines.end(), "[Falling Waveform]");
  ASSERT_NE(table, lines.end());
  EXPECT_EQ(*(table + 1), "R_fixture = 50");
  EXPECT_EQ(*(table + 2), "V_fixture = 0");
  EXPECT_EQ(*(table + 3), "| time              V(typ)        V(min)        V(max)");
  EXPECT_EQ(*(table + 4), "0                   0             NA            100m");
  EXPECT_EQ(*(table + 5), "1.5n                1.65          1.5           1.8");
}

TEST(IbisWriter, ThousandWaveformRowsPassAndThousandOneFail) {
  File file             = sample_file();
  file.models[0].rising = {waveform_of(1000, 12.3457e-12, 0.0, 1.65)};
  std::string text      = write_ibis(file);
  EXPECT_TRUE(contains(text, "12.3334n")) << "last time of the table";

  file.models[0].rising = {waveform_of(1001, 12.3457e-12, 0.0, 1.65)};
  std::string message   = message_of([&] { write_ibis(file); });
  EXPECT_TRUE(contains(message, "[Rising Waveform] 1 of gpiov2_dm6_fast has 1001 rows, over the "
                                "limit of 1000"))
      << message;
}

TEST(IbisWriter, RejectsMalformedWaveforms) {
  auto failure = [](const std::function<void(Waveform&)>& change) {
    File     file     = sample_file();
    Waveform waveform = waveform_of(10, 100e-12, 0.0, 1.65);
    change(waveform);
    file.models[0].falling = {waveform_of(10, 100e-12, 3.3, -1.65), waveform};
    return message_of([&] { write_ibis(file); });
  };
  const std::string label = "[Falling Waveform] 2 of gpiov2_dm6_fast";

  EXPECT_TRUE(contains(failure([](Waveform& waveform) {
                         waveform.time.resize(1);
                         waveform.voltage.resize(1);
                       }),
                       label + " has 1 row, fewer than 2"));
  EXPECT_TRUE(contains(failure([](Waveform& waveform) { waveform.voltage.pop_back(); }),
                       label + " has 10 times but 9 voltage rows"));
  EXPECT_TRUE(contains(failure([](Waveform& waveform) { waveform.time[4] = waveform.time[3]; }),
                       label + " times do not increase at row 5"));
  EXPECT_TRUE(contains(failure([](Waveform& waveform) { waveform.time[4] = 1e-9; }),
                       label + " times do not increase at row 6"));
  EXPECT_TRUE(contains(failure([](Waveform& waveform) { waveform.time[7] = NAN; }),
                       label + " has a time that is not a number at row 8"));
  EXPECT_TRUE(contains(failure([](Waveform& waveform) { waveform.r_fixture = NAN; }),
                       label + " has no R_fixture"));
  EXPECT_TRUE(contains(failure([](Waveform& waveform) { waveform.v_fixture[typ] = NAN; }),
                       label + " has no V_fixture"));
  EXPECT_TRUE(contains(failure([](Waveform& waveform) { waveform.c_fixture = NAN; }),
                       label + " has a C_fixture that is not a number"));
  EXPECT_TRUE(contains(failure([](Waveform& waveform) { waveform.voltage[2][min] = INFINITY; }),
                       label + " has an infinite voltage at row 3"));

  // two times that print as the same six digits
  std::string rounded = failure([](Waveform& waveform) {
    waveform.time[1] = 1.0e-9;
    waveform.time[2] = 1.0000001e-9;
  });
  EXPECT_TRUE(contains(rounded, label + " times do not increase at row 3 as printed (1n after 1n)"))
      << rounded;
}

TEST(IbisWriter, RejectsSchedulesItCannotWrite) {
  File file = staged_file();
  file.models[0].driver_schedule[1].model = "absent";
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }),
                       "[Driver Schedule] of gpiov2_dm6_fast names an unknown model 'absent'"));

  file = staged_file();
  file.models[0].driver_schedule[0].model = "gpiov2_dm6_fast";
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }),
                       "[Driver Schedule] of gpiov2_dm6_fast lists its own model"));

  file = staged_file();
  file.models[0].driver_schedule[1].fall_off_dly = INFINITY;
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "has an infinite delay"));

  file = staged_file();
  file.models[0].driver_schedule[0].model = "two words";
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }), "whitespace"));
}

// ---------------------------------------------------------------------------
// reader
// ---------------------------------------------------------------------------
TEST(IbisReader, ReadsTheHandWrittenCase) {
  File file = read_ibis(cases + "handwritten.ibs");
  EXPECT_EQ(file.ibis_version, "7.1");
  EXPECT_EQ(file.file_name, "handwritten.ibs");
  EXPECT_EQ(file.file_rev, "2.0");
  EXPECT_EQ(file.source, "Typed by hand | bar kept over two lines.");
  EXPECT_EQ(file.notes, (std::vector<std::string>{"First note.", "Second note continued here.", "",
                                                  "Fourth note after a blank line."}));
  EXPECT_EQ(file.component, "test_pad");
  EXPECT_EQ(file.manufacturer, "gadrive test case");

  ASSERT_EQ(file.pins.size(), 3u);
  EXPECT_EQ(file.pins[0].model, "pad_select");
  EXPECT_EQ(file.pins[1].model, "power");
  ASSERT_EQ(file.selectors.size(), 1u);
  ASSERT_EQ(file.selectors[0].entries.size(), 2u);
  EXPECT_EQ(file.selectors[0].entries[0].description, "Fast output, full swing");

  ASSERT_EQ(file.models.size(), 2u);
  const Model& fast = file.models[0];
  std::vector<std::string> description = {"First description line, continued on a second.",
                                          "Second description line."};
  EXPECT_EQ(fast.description, description);
  EXPECT_EQ(fast.model_type, "I/O");
  EXPECT_EQ(fast.polarity, "Inverting");
  EXPECT_EQ(fast.enable, "Active-High");
  expect_close(Triple{2.5e-12, 2e-12, NAN}, fast.c_comp, "C_comp");
  expect_close(Triple{0.8, 0.7, 0.9}, fast.vinl, "Vinl");
  expect_close(Triple{2.0, 1.9, 2.1}, fast.vinh, "Vinh");
  expect_close(Triple{25.0, 100.0, -40.0}, fast.temperature_range, "temperature");
  expect_close(Triple{3.3, 3.0, 3.6}, fast.voltage_range, "voltage");
  ASSERT_EQ(fast.pulldown.voltage.size(), 3u);
  expect_close(Triple{-0.1, NAN, NAN}, fast.pulldown.current[0], "pulldown");
  expect_close(Triple{0.05, 0.04, 0.06}, fast.pulldown.current[2], "pulldown");
  expect_close(Triple{-0.045, -0.035, -0.055}, fast.pullup.current[2], "pullup");
  expect_close(-2e-6, fast.gnd_clamp.current[1][typ], "GND clamp");
  EXPECT_EQ(fast.power_clamp.voltage.size(), 2u);
  EXPECT_TRUE(fast.has_ramp);
  expect_close(Triple{2.0, 1.5, NAN}, fast.ramp.dv_rise, "dV rise");
  expect_close(Triple{1e-9, 1.5e-9, NAN}, fast.ramp.dt_rise, "dt rise");
  expect_close(Triple{800e-12, NAN, NAN}, fast.ramp.dt_fall, "dt fall");
  expect_close(75.0, fast.ramp.r_load, "R_load");

  ASSERT_EQ(fast.rising.size(), 1u);
  EXPECT_TRUE(fast.falling.empty());
  EXPECT_TRUE(fast.driver_schedule.empty());
  expect_close(50.0, fast.rising[0].r_fixture, "R_fixture");
  expect_close(Triple{0.0, NAN, NAN}, fast.rising[0].v_fixture, "V_fixture");
  expect_close(Triple{3.3, 3.3, 3.3}, fast.rising[0].voltage[1], "rising");

  const Model& input = file.models[1];
  EXPECT_EQ(input.polarity, "");
  EXPECT_EQ(input.enable, "");
  EXPECT_FALSE(input.has_ramp);
  EXPECT_TRUE(input.pulldown.empty());
  expect_close(Triple{0.8, NAN, NAN}, input.vinl, "Vinl");
}

TEST(IbisReader, GarbledNumberFailsWithItsLine) {
  std::string message = message_of([] { read_ibis(cases + "garbled.ibs"); });
  EXPECT_TRUE(contains(message, "garbled.ibs:17: cannot read '12.3.4m'")) << message;
}

TEST(IbisReader, WrongColumnCountFailsWithItsLine) {
  std::string text    = minimal_text("0 0 NA NA\n1 1m NA\n");
  std::string message = message_of([&] { parse_ibis(text, "columns.ibs"); });
  EXPECT_TRUE(contains(message, "columns.ibs:12: [Pulldown] row needs 4 columns, found 3"))
      << message;
}

TEST(IbisReader, MissingEndFails) {
  std::string text = minimal_text("0 0 NA NA\n1 1m NA NA\n");
  text.erase(text.find("[End]"));
  std::string message = message_of([&] { parse_ibis(text, "open.ibs"); });
  EXPECT_TRUE(contains(message, "open.ibs:12: missing [End]")) << message;
}

TEST(IbisReader, HundredRowsPassAndHundredOneFail) {
  File file = parse_ibis(minimal_text(rows_text(100)), "hundred.ibs");
  EXPECT_EQ(file.models[0].pulldown.voltage.size(), 100u);
  expect_close(49.0, file.models[0].pulldown.voltage.back(), "last voltage");
  expect_close(99e-3, file.models[0].pulldown.current.back()[typ], "last current");

  std::string message = message_of([] { parse_ibis(minimal_text(rows_text(101)), "over.ibs"); });
  EXPECT_TRUE(contains(message, "over.ibs:111: [Pulldown] has more than 100 rows")) << message;
}

TEST(IbisReader, KeywordsIgnoreCaseAndUnderscores) {
  std::string text = minimal_text("0 0 NA NA\n1 1m NA NA\n");
  text.replace(text.find("[IBIS Ver]"), 10, "[ibis_VER]");
  text.replace(text.find("[Pulldown]"), 10, "[PULLDOWN]");
  text.replace(text.find("[End]"), 5, "[gnd_CLAMP]\n0 0 NA NA\n1 1m NA NA\n[end]");
  text.replace(text.find("Model_type"), 10, "MODEL_TYPE");
  File file = parse_ibis(text, "case.ibs");
  EXPECT_EQ(file.models[0].model_type, "Output");
  EXPECT_EQ(file.models[0].pulldown.voltage.size(), 2u);
  EXPECT_EQ(file.models[0].gnd_clamp.voltage.size(), 2u);
}

TEST(IbisReader, RejectsFilesOutOfShape) {
  auto failure = [](const std::string& text) {
    return message_of([&] { parse_ibis(text, "shape.ibs"); });
  };

  std::string descending = minimal_text("1 0 NA NA\n0 1m NA NA\n");
  EXPECT_TRUE(contains(failure(descending), "shape.ibs:12: [Pulldown] voltages do not increase"));

  std::string single = minimal_text("0 0 NA NA\n");
  EXPECT_TRUE(contains(failure(single), "shape.ibs:10: [Pulldown] has 1 rows"));

  std::string first = minimal_text("0 0 NA NA\n1 1m NA NA\n");
  first.insert(0, "[File Rev] 1\n");
  EXPECT_TRUE(contains(failure(first), "shape.ibs:1: [IBIS Ver] must be the first keyword"));

  std::string unknown = minimal_text("0 0 NA NA\n1 1m NA NA\n");
  unknown.replace(unknown.find("1 PAD buffer"), 12, "1 PAD absent");
  EXPECT_TRUE(contains(failure(unknown), "shape.ibs:7: pin 1 names an unknown model 'absent'"));

  std::string stray = minimal_text("0 0 NA NA\n1 1m NA NA\n");
  stray.insert(stray.find("[Model]"), "[Pullup]\n0 0 NA NA\n1 1m NA NA\n");
  EXPECT_TRUE(contains(failure(stray), "shape.ibs:8: [Pullup] outside a [Model]"));

  std::string bad_ramp = minimal_text("0 0 NA NA\n1 1m NA NA\n[Ramp]\ndV/dt_r 1/2n 1.5 NA\n");
  EXPECT_TRUE(contains(failure(bad_ramp), "shape.ibs:14: ramp value '1.5'"));
}

TEST(IbisReader, SkipsUnknownKeywords) {
  std::string submodel = "[Add Submodel]\nbus_hold Non-Driving\n";
  std::string text     = minimal_text("0 0 NA NA\n1 1m NA NA\n" + submodel);
  text.insert(text.find("[Component]"), "[Disclaimer] free text\nmore free text\n");
  File file = parse_ibis(text, "skip.ibs");
  EXPECT_EQ(file.models[0].pulldown.voltage.size(), 2u);
}

TEST(IbisReader, ReadsTheSpecificationScheduleExample) {
  File         file = read_ibis(cases + "schedule_example.ibs");
  const Model* top  = file.find_model("MODEL_OUT");
  ASSERT_NE(top, nullptr);
  const auto& rows = top->driver_schedule;
  ASSERT_EQ(rows.size(), 6u);

  // model, Rise_on_dly, Rise_off_dly, Fall_on_dly, Fall_off_dly as the example prints them
  const ScheduleRow expected[] = {
      {"MODEL_OUT", 0.0, NAN, 0.0, NAN},
      {"M_O_SOURCE1", 0.5e-9, NAN, 0.5e-9, NAN},
      {"M_O_SOURCE2", 0.5e-9, 1.5e-9, NAN, NAN},
      {"M_O_DRAIN1", 1.0e-9, NAN, 1.5e-9, NAN},
      {"M_O_DRAIN2", NAN, NAN, 1.5e-9, 2.0e-9},
      {"M_O_DRAIN3", NAN, 1.0e-9, NAN, 0.5e-9},
  };
  for (size_t index = 0; index < rows.size(); ++index) {
    const ScheduleRow& want = expected[index];
    const ScheduleRow& row  = rows[index];
    EXPECT_EQ(row.model, want.model);
    expect_close(want.rise_on_dly, row.rise_on_dly, want.model + " Rise_on_dly");
    expect_close(want.rise_off_dly, row.rise_off_dly, want.model + " Rise_off_dly");
    expect_close(want.fall_on_dly, row.fall_on_dly, want.model + " Fall_on_dly");
    expect_close(want.fall_off_dly, row.fall_off_dly, want.model + " Fall_off_dly");
  }

  // the scheduled models hold no schedule of their own
  for (const char* name : {"M_O_SOURCE1", "M_O_SOURCE2", "M_O_DRAIN1", "M_O_DRAIN2", "M_O_DRAIN3"}) {
    ASSERT_NE(file.find_model(name), nullptr) << name;
    EXPECT_TRUE(file.find_model(name)->driver_schedule.empty()) << name;
  }
  EXPECT_EQ(top->pulldown.voltage.size(), 3u);

  // gadrive never lists a model in its own schedule
  EXPECT_TRUE(contains(message_of([&] { write_ibis(file); }),
                       "[Driver Schedule] of MODEL_OUT lists its own model"));
}

TEST(IbisReader, ReadsWaveformsWithNA) {
  File         file = read_ibis(cases + "waveforms.ibs");
  const Model* top  = file.find_model("stage_top");
  ASSERT_NE(top, nullptr);

  ASSERT_EQ(top->rising.size(), 1u);
  const Waveform& rising = top->rising[0];
  expect_close(50.0, rising.r_fixture, "rising R_fixture");
  expect_close(Triple{0.0, 0.0, 0.0}, rising.v_fixture, "rising V_fixture");
  expect_close(0.0, rising.c_fixture, "rising C_fixture");
  ASSERT_EQ(rising.time.size(), 3u);
  expect_close(500e-12, rising.time[1], "rising time");
  expect_close(Triple{0.4, NAN, 0.5}, rising.voltage[1], "rising row 2");
  expect_close(Triple{1.65, 1.5, 1.8}, rising.voltage[2], "rising row 3");

  ASSERT_EQ(top->falling.size(), 1u);
  const Waveform& falling = top->falling[0];
  expect_close(50.0, falling.r_fixture, "falling R_fixture");
  expect_close(Triple{3.3, NAN, 3.6}, falling.v_fixture, "falling V_fixture");
  expect_close(3e-12, falling.c_fixture, "falling C_fixture");
  expect_close(2e-9, falling.time[2], "falling time");
  expect_close(Triple{2.2, NAN, 2.5}, falling.voltage[1], "falling row 2");

  ASSERT_EQ(top->driver_schedule.size(), 2u);
  const ScheduleRow& second = top->driver_schedule[1];
  EXPECT_EQ(second.model, "stage_two");
  expect_close(250e-12, second.rise_on_dly, "Rise_on_dly");
  expect_close(NAN, second.rise_off_dly, "Rise_off_dly");
  expect_close(NAN, second.fall_on_dly, "Fall_on_dly");
  expect_close(1.25e-9, second.fall_off_dly, "Fall_off_dly");
  EXPECT_TRUE(file.find_model("stage_one")->rising.empty());
}

TEST(IbisReader, GarbledWaveformRowsFailWithTheirLines) {
  auto failure = [](int line, const std::string& text) {
    return message_of([&] { parse_ibis(case_with_line("waveforms.ibs", line, text), "vt.ibs"); });
  };
  const std::pair<std::string, std::string> cases_and_messages[] = {
      {failure(37, "500p 400mV NA"), "vt.ibs:37: [Rising Waveform] row needs 4 columns, found 3"},
      {failure(37, "500p 400mV NA 500mV 1"),
       "vt.ibs:37: [Rising Waveform] row needs 4 columns, found 5"},
      {failure(46, "750p 2.2.1 NA 2.5"), "vt.ibs:46: cannot read '2.2.1'"},
      {failure(46, "0 2.2 NA 2.5"), "vt.ibs:46: [Falling Waveform] times do not increase"},
      {failure(38, "400p 1.65 1.5 1.8"), "vt.ibs:38: [Rising Waveform] times do not increase"},
      {failure(37, "NA 400mV NA 500mV"), "vt.ibs:37: [Rising Waveform] time cannot be NA"},
      {failure(37, "R_fixture = 75"), "vt.ibs:37: R_fixture after the rows of [Rising Waveform]"},
      {failure(43, "L_fixture = 2nH"), "vt.ibs:43: unsupported [Falling Waveform] parameter L_fixture"},
      {failure(33, "V_fixture = 0"), "vt.ibs:33: V_fixture appears twice in [Rising Waveform]"},
      {failure(32, "V_fixture = NA"), "vt.ibs:32: V_fixture cannot be NA"},
      {failure(32, "| V_fixture left out"), "vt.ibs:30: [Rising Waveform] has no V_fixture"},
      {failure(40, "|"), "vt.ibs:39: [Falling Waveform] has no R_fixture"},
  };
  for (const auto& [message, expected] : cases_and_messages)
    EXPECT_TRUE(contains(message, expected)) << expected << "\n" << message;

  std::string single = case_with_lines("waveforms.ibs", {{37, "|"}, {38, "|"}});
  EXPECT_TRUE(contains(message_of([&] { parse_ibis(single, "vt.ibs"); }),
                       "vt.ibs:30: [Rising Waveform] has 1 rows, fewer than 2"));
}

TEST(IbisReader, ThousandWaveformRowsPassAndThousandOneFail) {
  std::string pulldown = "0 0 NA NA\n1 1m NA NA\n";
  File file = parse_ibis(minimal_text(pulldown + waveform_rows_text(1000)), "thousand.ibs");
  ASSERT_EQ(file.models[0].rising.size(), 1u);
  EXPECT_EQ(file.models[0].rising[0].time.size(), 1000u);
  expect_close(999e-9, file.models[0].rising[0].time.back(), "last time");
  expect_close(999e-3, file.models[0].rising[0].voltage.back()[typ], "last voltage");

  std::string message = message_of(
      [&] { parse_ibis(minimal_text(pulldown + waveform_rows_text(1001)), "over.ibs"); });
  EXPECT_TRUE(contains(message, "over.ibs:1016: [Rising Waveform] has more than 1000 rows"))
      << message;
}

TEST(IbisReader, RejectsSchedulesOutOfShape) {
  auto failure = [](int line, const std::string& text) {
    return message_of(
        [&] { parse_ibis(case_with_line("schedule_example.ibs", line, text), "plan.ibs"); });
  };
  const std::pair<std::string, std::string> cases_and_messages[] = {
      {failure(33, "M_O_SOURCE2     0.5n            1.5n            NA"),
       "plan.ibs:33: [Driver Schedule] row needs 5 columns, found 4"},
      {failure(34, "M_O_DRAIN1      1.0n  NA  1.5n  NA  NA"),
       "plan.ibs:34: [Driver Schedule] row needs 5 columns, found 6"},
      {failure(35, "M_O_DRAIN2      NA              NA              1.5.0n          2.0n"),
       "plan.ibs:35: cannot read '1.5.0n'"},
      {failure(37, "M_O_DRAIN4      NA              1.0n            NA              0.5n"),
       "plan.ibs:37: [Driver Schedule] of MODEL_OUT names an unknown model 'M_O_DRAIN4'"},
      {failure(27, "[Driver Schedule] Rise_on_dly"),
       "plan.ibs:27: unexpected text after [Driver Schedule]"},
      {failure(23, "[Driver Schedule]"), "plan.ibs:23: [Driver Schedule] outside a [Model]"},
  };
  for (const auto& [message, expected] : cases_and_messages)
    EXPECT_TRUE(contains(message, expected)) << expected << "\n" << message;

  // a schedule without rows
  std::string text = case_with_lines(
      "schedule_example.ibs", {{29, "|"}, {32, "|"}, {33, "|"}, {34, "|"}, {35, "|"}, {37, "|"}});
  EXPECT_TRUE(contains(message_of([&] { parse_ibis(text, "plan.ibs"); }),
                       "plan.ibs:27: [Driver Schedule] has no rows"));

  // a second schedule in the same model
  std::string twice = case_with_line("schedule_example.ibs", 38, "[Driver Schedule]\n[Pulldown]");
  EXPECT_TRUE(contains(message_of([&] { parse_ibis(twice, "plan.ibs"); }),
                       "plan.ibs:38: [Driver Schedule] appears twice in [Model] MODEL_OUT"));
}

TEST(IbisReader, UnopenableFileFails) {
  EXPECT_THROW(read_ibis(cases + "no_such_file.ibs"), std::runtime_error);
}

// ---------------------------------------------------------------------------
// write and read back
// ---------------------------------------------------------------------------
TEST(IbisRoundTrip, ParseGivesBackTheFile) {
  File original = sample_file();
  File parsed   = parse_ibis(write_ibis(original), "round.ibs");
  expect_close(original, parsed);
}

TEST(IbisRoundTrip, SecondWriteIsIdentical) {
  std::string first  = write_ibis(sample_file());
  std::string second = write_ibis(parse_ibis(first, "round.ibs"));
  EXPECT_EQ(first, second);
}

TEST(IbisRoundTrip, ThroughAFileOnDisk) {
  auto path = std::filesystem::temp_directory_path() / "gadrive_test_ibis_round.ibs";
  {
    std::ofstream stream(path, std::ios::binary);
    stream << write_ibis(sample_file());
  }
  File parsed = read_ibis(path.string());
  std::filesystem::remove(path);
  expect_close(sample_file(), parsed);
}

TEST(IbisRoundTrip, HundredRowTableReadsBack) {
  File file               = sample_file();
  file.models[0].pulldown = table_of(100, -5.0, 0.1, 0.01);
  File parsed             = parse_ibis(write_ibis(file), "hundred.ibs");
  expect_close(file.models[0].pulldown, parsed.models[0].pulldown, "pulldown");
}

TEST(IbisRoundTrip, WaveformsAndScheduleReadBack) {
  File original = staged_file();
  File parsed   = parse_ibis(write_ibis(original), "staged.ibs");
  expect_close(original, parsed);

  // NA stays NA and the fixture values left out read back as written
  const Model& top = parsed.models[0];
  EXPECT_TRUE(std::isnan(top.rising[1].voltage[5][max]));
  EXPECT_TRUE(std::isnan(top.falling[0].v_fixture[min]));
  EXPECT_TRUE(std::isnan(top.driver_schedule[1].fall_on_dly));
  EXPECT_DOUBLE_EQ(top.rising[0].c_fixture, 0.0);
}

TEST(IbisRoundTrip, StagedSecondWriteIsIdentical) {
  std::string first  = write_ibis(staged_file());
  std::string second = write_ibis(parse_ibis(first, "staged.ibs"));
  EXPECT_EQ(first, second);
  EXPECT_EQ(first, write_ibis(staged_file()));
}

TEST(IbisRoundTrip, ThousandRowWaveformReadsBack) {
  File file              = sample_file();
  file.models[0].falling = {waveform_of(1000, 12.3457e-12, 3.3, -1.65)};
  File parsed            = parse_ibis(write_ibis(file), "thousand.ibs");
  expect_close(file.models[0].falling, parsed.models[0].falling, "falling");
}

// ---------------------------------------------------------------------------
// interpolation
// ---------------------------------------------------------------------------
// ends differ in value and slope: first interval slope 4, last slope 4/1.5
IvTable uneven_table() {
  IvTable table;
  table.voltage = {-1.0, 0.0, 0.5, 2.0};
  table.current = {{-3.0, 10.0, NAN}, {1.0, 20.0, NAN}, {2.0, 25.0, NAN}, {6.0, 40.0, NAN}};
  return table;
}

TEST(IbisInterpolate, OnTheGridGivesTheRows) {
  IvTable table = uneven_table();
  for (size_t row = 0; row < table.voltage.size(); ++row)
    EXPECT_DOUBLE_EQ(interpolate(table, typ, table.voltage[row]), table.current[row][typ]);
}

TEST(IbisInterpolate, LinearBetweenRows) {
  IvTable table = uneven_table();
  EXPECT_DOUBLE_EQ(interpolate(table, typ, -0.25), 0.0);           // first interval
  EXPECT_DOUBLE_EQ(interpolate(table, typ, 0.2), 1.4);             // middle interval
  EXPECT_DOUBLE_EQ(interpolate(table, typ, 1.25), 4.0);            // last interval
  EXPECT_DOUBLE_EQ(interpolate(table, min, 1.25), 32.5);           // other column
}

TEST(IbisInterpolate, ExtrapolatesAlongTheEndIntervals) {
  IvTable table = uneven_table();
  EXPECT_DOUBLE_EQ(interpolate(table, typ, -2.0), -7.0);           // slope 4 below
  EXPECT_DOUBLE_EQ(interpolate(table, typ, 3.5), 10.0);            // slope 4/1.5 above
  EXPECT_DOUBLE_EQ(interpolate(table, min, -2.0), 0.0);            // slope 10 below
  EXPECT_DOUBLE_EQ(interpolate(table, min, 3.5), 55.0);            // slope 10 above
}

TEST(IbisInterpolate, RejectsWhatItCannotUse) {
  IvTable table = uneven_table();
  EXPECT_THROW(interpolate(table, max, 0.0), std::runtime_error);
  EXPECT_THROW(interpolate(IvTable{}, typ, 0.0), std::runtime_error);
  EXPECT_THROW(interpolate(table, 3, 0.0), std::invalid_argument);
  table.current[2][typ] = NAN;
  EXPECT_THROW(interpolate(table, typ, 0.0), std::runtime_error);
}

TEST(IbisInterpolate, OneRowIsConstant) {
  IvTable table;
  table.voltage.push_back(1.0);
  table.current.push_back({5.0, 5.0, 5.0});
  EXPECT_DOUBLE_EQ(interpolate(table, typ, -10.0), 5.0);
  EXPECT_DOUBLE_EQ(interpolate(table, typ, 10.0), 5.0);
}

// ---------------------------------------------------------------------------
// playback subcircuit
// ---------------------------------------------------------------------------
struct Element {
  std::string         line;
  std::vector<double> pairs;
};

// continuation lines joined, then each element by its name
std::vector<std::string> spice_lines(const std::string& text) {
  std::vector<std::string> joined;
  for (const auto& line : lines_of(text)) {
    if (!line.empty() && line[0] == '+' && !joined.empty())
      joined.back() += line.substr(1);
    else
      joined.push_back(line);
  }
  return joined;
}

Element element(const std::string& text, const std::string& name) {
  for (const auto& line : spice_lines(text)) {
    if (line.rfind(name + " ", 0) != 0) continue;
    Element result{line, {}};
    size_t  open  = line.find("pwl(");
    if (open == std::string::npos) return result;
    size_t sensed = line.find(')', open) + 1;
    size_t close  = line.rfind(')');
    result.line   = line.substr(0, sensed);

    // pairs after the sensed voltage
    std::stringstream stream(line.substr(sensed + 1, close - sensed - 1));
    std::string       field;
    while (std::getline(stream, field, ',')) result.pairs.push_back(std::stod(field));
    return result;
  }
  return {};
}

// nine significant digits
void expect_pairs(const IvTable& table, int column, const Element& element) {
  ASSERT_EQ(element.pairs.size(), 2 * table.voltage.size()) << element.line;
  for (size_t row = 0; row < table.voltage.size(); ++row) {
    double voltage = table.voltage[row];
    double current = table.current[row][column];
    EXPECT_NEAR(element.pairs[2 * row], voltage, 5e-9 * std::fabs(voltage)) << element.line;
    EXPECT_NEAR(element.pairs[2 * row + 1], current, 5e-9 * std::fabs(current)) << element.line;
  }
}

TEST(IbisPlayback, PortsAndParameters) {
  std::string text  = playback_subckt(output_model(), typ, "fast_typ");
  auto        lines = spice_lines(text);
  ASSERT_GE(lines.size(), 3u);
  EXPECT_EQ(lines[0][0], '*');
  EXPECT_EQ(lines[1], ".subckt fast_typ pad pu_ref pd_ref pc_ref gc_ref params: ku=0 kd=0");
  EXPECT_EQ(lines.back(), ".ends fast_typ");
}

TEST(IbisPlayback, SourcesCarryTheTables) {
  Model model = output_model();
  for (int column : {typ, min, max}) {
    std::string text = playback_subckt(model, column, "fast");

    Element pulldown = element(text, "Bpulldown");
    EXPECT_EQ(pulldown.line, "Bpulldown pad pd_ref I = kd * pwl(v(pad,pd_ref)");
    expect_pairs(model.pulldown, column, pulldown);

    Element pullup = element(text, "Bpullup");
    EXPECT_EQ(pullup.line, "Bpullup pad pu_ref I = ku * pwl(v(pu_ref,pad)");
    expect_pairs(model.pullup, column, pullup);

    Element gnd = element(text, "Bgnd_clamp");
    EXPECT_EQ(gnd.line, "Bgnd_clamp pad gc_ref I = pwl(v(pad,gc_ref)");
    expect_pairs(model.gnd_clamp, column, gnd);

    Element power = element(text, "Bpower_clamp");
    EXPECT_EQ(power.line, "Bpower_clamp pad pc_ref I = pwl(v(pc_ref,pad)");
    expect_pairs(model.power_clamp, column, power);

    Element capacitor = element(text, "Ccomp");
    std::istringstream stream(capacitor.line);
    std::string        name, positive, negative, value;
    stream >> name >> positive >> negative >> value;
    EXPECT_EQ(positive, "pad");
    EXPECT_EQ(negative, "gc_ref");
    EXPECT_DOUBLE_EQ(std::stod(value), model.c_comp[column]);
  }
}

TEST(IbisPlayback, NineDigitsAndFourPairsALine) {
  Model model                  = output_model();
  model.pulldown.current[0][typ] = 1.23456789123e-3;
  std::string text = playback_subckt(model, typ, "fast");
  EXPECT_TRUE(contains(text, "\n+ -3.3, 0.00123456789, ")) << text;
  for (const auto& line : lines_of(text)) {
    if (line.rfind("+ ", 0) == 0) {
      EXPECT_LE(std::count(line.begin(), line.end(), ','), 8) << line;
    }
  }
}

TEST(IbisPlayback, EmptyTablesAreLeftOut) {
  std::string text = playback_subckt(input_model(), typ, "input_typ");
  EXPECT_FALSE(contains(text, "Bpulldown"));
  EXPECT_FALSE(contains(text, "Bpullup"));
  EXPECT_TRUE(contains(text, "Bgnd_clamp"));
  EXPECT_TRUE(contains(text, "Bpower_clamp"));
}

TEST(IbisPlayback, RejectsWhatItCannotBuild) {
  EXPECT_THROW(playback_subckt(input_model(), min, "input_min"), std::runtime_error);
  EXPECT_THROW(playback_subckt(output_model(), 5, "fast"), std::invalid_argument);
  EXPECT_THROW(playback_subckt(output_model(), typ, "two words"), std::invalid_argument);
  EXPECT_THROW(playback_subckt(output_model(), typ, ""), std::invalid_argument);
}

// ---------------------------------------------------------------------------
// JSON view
// ---------------------------------------------------------------------------
TEST(IbisJson, HoldsComponentPinsAndSelectors) {
  auto json = to_json(sample_file());
  EXPECT_EQ(json["component"], "sky130_fd_io__top_gpiov2");
  EXPECT_EQ(json["pins"].size(), 3u);
  EXPECT_EQ(json["pins"][0]["model"], "gpiov2_pad");
  EXPECT_EQ(json["selectors"][0]["entries"][1]["model"], "gpiov2_input");
  EXPECT_EQ(json["models"].size(), 2u);
}

TEST(IbisJson, ModelScalarsAndTables) {
  auto        json  = to_json(sample_file());
  const auto& fast  = json["models"][0];
  const auto& input = json["models"][1];
  EXPECT_EQ(fast["model_type"], "I/O");
  EXPECT_DOUBLE_EQ(fast["c_comp"]["max"].get<double>(), 4.98765e-12);
  EXPECT_DOUBLE_EQ(fast["temperature_range"]["max"].get<double>(), -40.0);
  EXPECT_EQ(fast["pulldown"]["voltage"].size(), 21u);
  EXPECT_EQ(fast["pulldown"]["min"].size(), 21u);
  EXPECT_DOUBLE_EQ(fast["ramp"]["dt_fall"]["typ"].get<double>(), 498.765e-12);
  EXPECT_DOUBLE_EQ(fast["ramp"]["r_load"].get<double>(), 50.0);

  EXPECT_TRUE(input["c_comp"]["min"].is_null());
  EXPECT_TRUE(input["pulldown"].is_null());
  EXPECT_TRUE(input["ramp"].is_null());
  EXPECT_TRUE(input["temperature_range"]["typ"].is_null());
}

TEST(IbisJson, NAInsideATableIsNull) {
  File file                                = sample_file();
  file.models[0].pullup.current[3][max]    = NAN;
  auto json                                = to_json(file);
  EXPECT_TRUE(json["models"][0]["pullup"]["max"][3].is_null());
  EXPECT_FALSE(json["models"][0]["pullup"]["max"][2].is_null());
  EXPECT_TRUE(contains(json.dump(), "null"));
}

TEST(IbisJson, WaveformsAndScheduleWithNullForNA) {
  auto        json   = to_json(staged_file());
  const auto& fast   = json["models"][0];
  const auto& rising = fast["rising"];
  ASSERT_EQ(rising.size(), 2u);
  EXPECT_DOUBLE_EQ(rising[0]["r_fixture"].get<double>(), 50.0);
  EXPECT_DOUBLE_EQ(rising[1]["v_fixture"]["typ"].get<double>(), 3.3);
  EXPECT_DOUBLE_EQ(rising[1]["c_fixture"].get<double>(), 3e-12);
  EXPECT_EQ(rising[0]["time"].size(), 40u);
  EXPECT_EQ(rising[0]["max"].size(), 40u);
  EXPECT_DOUBLE_EQ(rising[0]["time"][1].get<double>(), 25e-12);
  EXPECT_TRUE(rising[1]["max"][5].is_null());
  EXPECT_FALSE(rising[1]["max"][4].is_null());
  EXPECT_TRUE(fast["falling"][0]["v_fixture"]["min"].is_null());

  const auto& schedule = fast["driver_schedule"];
  ASSERT_EQ(schedule.size(), 2u);
  EXPECT_EQ(schedule[1]["model"], "gpiov2_dm6_fast_s2");
  EXPECT_DOUBLE_EQ(schedule[1]["rise_on_dly"].get<double>(), 1.25e-9);
  EXPECT_DOUBLE_EQ(schedule[1]["rise_off_dly"].get<double>(), 3.5e-9);
  EXPECT_TRUE(schedule[1]["fall_on_dly"].is_null());
  EXPECT_DOUBLE_EQ(schedule[1]["fall_off_dly"].get<double>(), 2.75e-9);

  const auto& input = json["models"][1];
  EXPECT_TRUE(input["rising"].is_array() && input["rising"].empty());
  EXPECT_TRUE(input["driver_schedule"].is_array() && input["driver_schedule"].empty());
}

}  // namespace
}  // namespace gadrive::ibis
