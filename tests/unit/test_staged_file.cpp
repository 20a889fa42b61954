// ---------------------------------------------------------------------------
// test_staged_file.cpp  staged driver through the written IBIS text
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstring>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "extract_support.h"
#include "ibis/crossings.h"
#include "ibis/reader.h"
#include "ibis/staged.h"
#include "ibis/writer.h"
#include "support.h"

using namespace gadrive::ibis;
using namespace gadrive::test;

namespace {

// ---------------------------------------------------------------------------
// Synthetic staged pad
// ---------------------------------------------------------------------------

// VDDIO per column is the [Voltage Range] of every model
const Triple vddio = {3.3, 3.0, 3.6};

// pad voltages of the pull tables, no row shared and none at 0 V
const std::vector<double> pulldown_grid = {-3.3, -2.2, -1.1, -0.35, 0.15, 0.55, 1.0,
                                           1.6,  2.3,  3.3,  4.4,   5.5,  6.6};
const std::vector<double> pullup_grid   = {-3.3, -2.4, -1.3, -0.45, 0.1, 0.6, 1.15,
                                           1.75, 2.5,  3.45, 4.5,   5.6, 6.6};

// A saturating transistor with a 400 ohm leak: isat tanh(V/knee) + V/400
// times sign. The min and max columns have their own strength and knee, so
// that every value differs and a wrong column shows.
IvTable saturating_table(const std::vector<double>& voltage, double isat, double knee,
                         double sign) {
  const Triple strength   = {1.0, 0.8, 1.25};
  const Triple knee_scale = {1.0, 1.15, 0.9};
  IvTable table;
  table.voltage = voltage;
  for (double v : voltage) {
    Triple current;
    for (int column : {typ, min, max})
      current[column] = sign * strength[column] *
                        (isat * std::tanh(v / (knee * knee_scale[column])) + v / 400.0);
    table.current.push_back(current);
  }
  return table;
}

Model saturating_driver(const std::string& name, double isat_up, double isat_down, double knee) {
  Model model;
  model.name          = name;
  model.model_type    = "I/O";
  model.description   = {"Synthetic segment " + name + " of the staged pad."};
  model.voltage_range = vddio;
  model.c_comp        = {0.0, 0.0, 0.0};
  model.pulldown      = saturating_table(pulldown_grid, isat_down, knee, 1.0);
  model.pullup        = saturating_table(pullup_grid, isat_up, 1.1 * knee, -1.0);
  return model;
}

// Ku a raised cosine over up_span, Kd a parabola over down_span; the
// falling edge runs both the other way
struct Edges {
  Switching rising;
  Switching falling;
};

Edges known_edges(double up_span, double down_span) {
  auto cosine = [](double t, double span) {
    return 0.5 * (1 - std::cos(M_PI * ramp(t, 0, span)));
  };
  auto parabola = [](double t, double span) { return std::pow(1 - ramp(t, 0, span), 2); };
  std::vector<double> time = ps_grid(0, 1500, 10);
  Edges edges;
  edges.rising  = sampled(time, [=](double t) { return cosine(t, up_span); },
                          [=](double t) { return parabola(t, down_span); });
  edges.falling = sampled(time, [=](double t) { return parabola(t, up_span); },
                          [=](double t) { return cosine(t, down_span); });
  return edges;
}

// One edge into 50 ohm to 0 V or to VDDIO in all three columns; with_clamps
// adds the model's own clamps to the synthesis.
Waveform three_column_waveform(const Model& model, const Switching& switching, bool to_vddio,
                               bool with_clamps) {
  Waveform waveform;
  waveform.time = switching.time;
  waveform.voltage.assign(switching.time.size(), na_triple());
  for (int column : {typ, min, max}) {
    double v_fixture           = to_vddio ? vddio[column] : 0.0;
    waveform.v_fixture[column] = v_fixture;
    std::vector<double> pad;
    if (with_clamps) {
      pad = synthesise_stages(model, column, {Stage{&model, switching}}, switching.time, 50.0,
                              v_fixture);
    } else {
      Waveform one = synthesise_waveform(model, column, vddio[column], switching, 50.0, v_fixture);
      for (const auto& row : one.voltage) pad.push_back(row[column]);
    }
    for (size_t k = 0; k < pad.size(); ++k) waveform.voltage[k][column] = pad[k];
  }
  return waveform;
}

void add_waveforms(Model& model, const Edges& edges, bool with_clamps) {
  for (bool to_vddio : {false, true}) {
    model.rising.push_back(three_column_waveform(model, edges.rising, to_vddio, with_clamps));
    model.falling.push_back(three_column_waveform(model, edges.falling, to_vddio, with_clamps));
  }
}

// Top model "top" with clamps, C_comp and its own waveforms; it schedules
// stage_a at the edge and stage_b later, as gadrive writes its schedules.
File staged_file() {
  Model stage_a = saturating_driver("stage_a", 0.032, 0.041, 1.2);
  Model stage_b = saturating_driver("stage_b", 0.017, 0.023, 0.9);
  add_waveforms(stage_a, known_edges(0.6e-9, 0.35e-9), false);
  add_waveforms(stage_b, known_edges(0.45e-9, 0.8e-9), false);

  Model top       = saturating_driver("top", 0.052, 0.063, 1.4);
  top.description = {"Synthetic staged pad, played through its two segments."};
  top.c_comp      = {1.5e-12, 1.2e-12, 1.8e-12};
  top.gnd_clamp   = gnd_clamp_table();
  top.power_clamp = power_clamp_table();
  add_waveforms(top, known_edges(0.5e-9, 0.3e-9), true);
  top.driver_schedule = {{"stage_a", 0.0, NAN, 0.0, NAN}, {"stage_b", 0.3e-9, NAN, 0.2e-9, NAN}};

  File file;
  file.file_name    = "staged_pad.ibs";
  file.file_rev     = "0.1";
  file.source       = "Synthetic pull tables and waveforms of a two-segment driver.";
  file.notes        = {"The segments are scheduled by the top model.", "",
                       "Each segment has its own waveforms into 50 ohm."};
  file.component    = "staged_pad";
  file.manufacturer = "gadrive test case";
  file.pins         = {{"PAD", "PAD", "pad_select"},
                       {"VDDIO", "VDDIO", "POWER"},
                       {"VSSIO", "VSSIO", "GND"}};
  file.selectors    = {{"pad_select", {{"top", "Staged push-pull output"}}}};
  file.models       = {top, stage_a, stage_b};
  return file;
}

const Model& top_of(const File& file) {
  return *file.find_model("top");
}

// rising top edge at 0.5 ns and falling at 4 ns
const std::vector<TopEdge> run_edges = {{0.5e-9, true}, {4e-9, false}};

// ---------------------------------------------------------------------------
// Text edits
// ---------------------------------------------------------------------------
std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream       stream(text);
  std::string              line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

std::vector<std::string> tokens_of(const std::string& line) {
  std::vector<std::string> tokens;
  std::istringstream       stream(line);
  std::string              token;
  while (stream >> token) tokens.push_back(token);
  return tokens;
}

// The [Notes] keyword and every line up to the next keyword are dropped.
// Every other line is cut at its first '|' and dropped when nothing but
// spaces is left.
std::string without_notes_and_comments(const std::string& text) {
  std::string kept;
  bool        in_notes = false;
  for (std::string line : lines_of(text)) {
    if (starts_with(line, "[")) in_notes = starts_with(line, "[Notes]");
    if (in_notes) continue;
    line = line.substr(0, line.find('|'));
    if (tokens_of(line).empty()) continue;
    kept += line + "\n";
  }
  return kept;
}

// Rise_on_dly with Rise_off_dly and Fall_on_dly with Fall_off_dly exchanged
// in every [Driver Schedule] row
std::string with_on_and_off_swapped(const std::string& text) {
  std::string edited;
  bool        in_schedule = false;
  for (std::string line : lines_of(text)) {
    if (starts_with(line, "[")) in_schedule = starts_with(line, "[Driver Schedule]");
    else if (in_schedule && !starts_with(line, "|")) {
      auto tokens = tokens_of(line);
      line = tokens.at(0) + " " + tokens.at(2) + " " + tokens.at(1) + " " + tokens.at(4) + " " +
             tokens.at(3);
    }
    edited += line + "\n";
  }
  return edited;
}

// ---------------------------------------------------------------------------
// Bit-equal doubles
// ---------------------------------------------------------------------------
uint64_t bits_of(double value) {
  uint64_t bits;
  std::memcpy(&bits, &value, sizeof bits);
  return bits;
}

std::vector<uint64_t> bits_of(const std::vector<double>& values) {
  std::vector<uint64_t> bits;
  for (double value : values) bits.push_back(bits_of(value));
  return bits;
}

void expect_same_drive(const Switching& expected, const Switching& actual,
                       const std::string& where) {
  EXPECT_EQ(bits_of(expected.time), bits_of(actual.time)) << where;
  EXPECT_EQ(bits_of(expected.ku), bits_of(actual.ku)) << where;
  EXPECT_EQ(bits_of(expected.kd), bits_of(actual.kd)) << where;
}

}  // namespace

// ---------------------------------------------------------------------------
// Round trip through the text
// ---------------------------------------------------------------------------
TEST(StagedFile, RoundTripKeepsEveryCrossingWithinATenthOfAPicosecond) {
  File original = staged_file();
  File parsed   = parse_ibis(write_ibis(original), "staged_pad.ibs");

  size_t compared = 0;
  double worst    = 0;
  for (const char* name : {"stage_a", "stage_b"}) {
    const Model& before = *original.find_model(name);
    const Model& after  = *parsed.find_model(name);
    ASSERT_EQ(after.rising.size(), 2u) << name;
    ASSERT_EQ(after.falling.size(), 2u) << name;

    for (int column : {typ, min, max}) {
      for (bool rising : {true, false}) {
        Switching switching =
            edge_switching(after, column, after.voltage_range[column], rising, false);
        const auto& tables = rising ? before.rising : before.falling;
        for (const Waveform& reference : tables) {
          double   v_fixture = reference.v_fixture[column];
          Waveform again     = synthesise_waveform(after, column, after.voltage_range[column],
                                                   switching, 50.0, v_fixture);
          std::string label  = std::string(name) + " " + column_names[column] +
                               (rising ? " rising" : " falling") + " to " +
                               std::to_string(v_fixture) + " V";
          auto crossings = compare_crossings(trace_of(reference, column, label),
                                             trace_of(again, column, label), label);
          ASSERT_EQ(crossings.size(), 3u) << label;
          for (const auto& crossing : crossings) {
            EXPECT_LE(std::fabs(crossing.model - crossing.reference), 0.1e-12)
                << label << ", " << crossing.fraction;
            worst = std::max(worst, std::fabs(crossing.model - crossing.reference));
            ++compared;
          }
        }
      }
    }
  }
  EXPECT_EQ(compared, 2u * 3u * 2u * 2u * 3u);
  std::ostringstream worst_text;
  worst_text << worst;
  RecordProperty("worst_seconds", worst_text.str());
}

// ---------------------------------------------------------------------------
// Notes and comments
// ---------------------------------------------------------------------------
TEST(StagedFile, NotesAndCommentsDoNotReachThePlayback) {
  std::string text     = write_ibis(staged_file());
  std::string stripped = without_notes_and_comments(text);
  ASSERT_FALSE(contains(stripped, "|"));
  ASSERT_FALSE(contains(stripped, "[Notes]"));

  File full = parse_ibis(text, "full");
  File bare = parse_ibis(stripped, "bare");
  ASSERT_FALSE(full.notes.empty());
  ASSERT_FALSE(top_of(full).description.empty());
  EXPECT_TRUE(bare.notes.empty());
  EXPECT_TRUE(top_of(bare).description.empty());

  const double times[]    = {0.2e-9, 0.65e-9, 0.9e-9, 4.1e-9, 4.6e-9};
  const double voltages[] = {-0.4, 0.9, 2.6, 3.5};
  for (int column : {typ, min, max}) {
    std::string where = column_names[column];
    std::vector<Stage> full_stages = scheduled_stages(full, top_of(full), column, run_edges);
    std::vector<Stage> bare_stages = scheduled_stages(bare, top_of(bare), column, run_edges);
    std::vector<Stage> full_single = {single_stage(top_of(full), column, run_edges)};
    std::vector<Stage> bare_single = {single_stage(top_of(bare), column, run_edges)};

    EXPECT_EQ(stages_subckt(top_of(full), column, full_stages, "staged"),
              stages_subckt(top_of(bare), column, bare_stages, "staged"))
        << where;
    EXPECT_EQ(stages_subckt(top_of(full), column, full_single, "single"),
              stages_subckt(top_of(bare), column, bare_single, "single"))
        << where;

    for (double time : times)
      for (double voltage : voltages) {
        EXPECT_EQ(bits_of(stages_current(top_of(full), column, full_stages, time, voltage)),
                  bits_of(stages_current(top_of(bare), column, bare_stages, time, voltage)))
            << where << " staged at " << time << " s, " << voltage << " V";
        EXPECT_EQ(bits_of(stages_current(top_of(full), column, full_single, time, voltage)),
                  bits_of(stages_current(top_of(bare), column, bare_single, time, voltage)))
            << where << " single at " << time << " s, " << voltage << " V";
      }
  }
}

// ---------------------------------------------------------------------------
// Clamps and C_comp of a scheduled model
// ---------------------------------------------------------------------------
TEST(StagedFile, CCompAndClampsOfAScheduledModelChangeNothing) {
  File   plain_file   = staged_file();
  File   changed_file = plain_file;
  Model& stage_b      = changed_file.models[2];
  stage_b.c_comp      = {2.5e-12, 2e-12, 3e-12};
  stage_b.gnd_clamp   = gnd_clamp_table();
  stage_b.power_clamp = power_clamp_table();

  std::string plain_text   = write_ibis(plain_file);
  std::string changed_text = write_ibis(changed_file);
  ASSERT_NE(plain_text, changed_text);
  File plain   = parse_ibis(plain_text, "plain");
  File changed = parse_ibis(changed_text, "changed");

  for (int column : {typ, min, max}) {
    std::string where = column_names[column];
    std::vector<Stage> plain_stages = scheduled_stages(plain, top_of(plain), column, run_edges);
    std::vector<Stage> changed_stages =
        scheduled_stages(changed, top_of(changed), column, run_edges);
    ASSERT_EQ(plain_stages.size(), changed_stages.size());
    for (size_t k = 0; k < plain_stages.size(); ++k)
      expect_same_drive(plain_stages[k].drive, changed_stages[k].drive,
                        where + " " + plain_stages[k].model->name);
    EXPECT_EQ(stages_subckt(top_of(plain), column, plain_stages, "staged"),
              stages_subckt(top_of(changed), column, changed_stages, "staged"))
        << where;
  }

  // the same segment read with its clamps and C_comp switches otherwise
  const Model& changed_b = *changed.find_model("stage_b");
  EXPECT_NE(bits_of(edge_switching(changed_b, typ, vddio[typ], true, true).ku),
            bits_of(edge_switching(changed_b, typ, vddio[typ], true, false).ku));
}

// ---------------------------------------------------------------------------
// On and off delays swapped
// ---------------------------------------------------------------------------
TEST(StagedFile, SwappedOnAndOffColumnsDriveTheOtherWay) {
  // Every row of the schedule has NA off delays, so the swap leaves NA on
  // delays: a rising top edge then gives each stage a falling transition,
  // and the stages pull the other way from the file as written.
  const File written = parse_ibis(write_ibis(staged_file()), "written");
  std::string swapped_text = with_on_and_off_swapped(write_ibis(staged_file()));
  File swapped = parse_ibis(swapped_text, "swapped");

  const auto& rows = top_of(swapped).driver_schedule;
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_TRUE(std::isnan(rows[1].rise_on_dly));
  EXPECT_NEAR(rows[1].rise_off_dly, 0.3e-9, 1e-21);
  EXPECT_TRUE(std::isnan(rows[1].fall_on_dly));
  EXPECT_NEAR(rows[1].fall_off_dly, 0.2e-9, 1e-21);

  auto stages = scheduled_stages(written, top_of(written), typ, run_edges);
  auto turned = scheduled_stages(swapped, top_of(swapped), typ, run_edges);
  // after the rising edge and before the falling one, at mid-supply: the
  // written stages pull up, the swapped ones down
  const double late = 3.5e-9;
  double as_written = stages_current(top_of(written), typ, stages, late, 1.65);
  double as_swapped = stages_current(top_of(swapped), typ, turned, late, 1.65);
  EXPECT_LT(as_written, 0.0);
  EXPECT_GT(as_swapped, 0.0);
}
