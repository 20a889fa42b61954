// ---------------------------------------------------------------------------
// writer.cpp  IBIS 7.1 text writer
// ---------------------------------------------------------------------------
#include "ibis/writer.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <stdexcept>
#include <utility>
#include <vector>

#include "ibis/syntax.h"

namespace gadrive::ibis {

namespace {

// layout
constexpr size_t name_width   = 20;
constexpr size_t value_width  = 14;
constexpr size_t ramp_width   = 18;
constexpr size_t notes_indent = 2;
constexpr size_t rule_length  = 78;

const std::string description_first        = "| ";
const std::string description_continuation = "|   ";
const size_t      description_indent       = description_continuation.size();

struct TableSlot {
  const char*    keyword;
  const IvTable& table;
};

[[noreturn]] void fail(const std::string& message) {
  throw std::runtime_error("IBIS writer: " + message);
}

// ---------------------------------------------------------------------------
// field checks
// ---------------------------------------------------------------------------
void check_characters(const std::string& value, const std::string& what, bool comment) {
  for (char character : value) {
    auto code = static_cast<unsigned char>(character);
    if (code < 0x20 || code > 0x7e) fail(what + " holds a character outside printable ASCII");
    if (!comment && character == '|') fail(what + " holds '|', the comment character");
  }
}

void check_name(const std::string& value, const std::string& what) {
  if (value.empty()) fail(what + " is empty");
  for (char character : value)
    if (std::isspace(static_cast<unsigned char>(character)))
      fail(what + " '" + value + "' holds whitespace");
  check_characters(value, what, false);
}

std::string checked_text(const std::string& value, const std::string& what, bool comment) {
  std::string text = normalise_text(value);
  check_characters(text, what, comment);
  return text;
}

bool all_na(const Triple& triple) {
  return std::all_of(triple.begin(), triple.end(), [](double value) { return std::isnan(value); });
}

bool upper_equals(const std::string& value, const char* word) {
  std::string upper;
  for (char character : value)
    upper += static_cast<char>(std::toupper(static_cast<unsigned char>(character)));
  return upper == word;
}

// ---------------------------------------------------------------------------
// line builder
// ---------------------------------------------------------------------------
std::string padded(const std::string& text, size_t width) {
  if (text.size() >= width) return text + " ";
  return text + std::string(width - text.size(), ' ');
}

class Lines {
 public:
  void add(std::string line) {
    while (!line.empty() && line.back() == ' ') line.pop_back();
    if (line.size() > max_line_length)
      fail("line over " + std::to_string(max_line_length) + " characters: " + line.substr(0, 40));
    text_ += line;
    text_ += '\n';
  }

  void columns(const std::string& first, const std::vector<std::string>& values, size_t width) {
    std::string line = padded(first, name_width);
    for (const auto& value : values) line += padded(value, width);
    add(line);
  }

  void triple(const std::string& first, const Triple& triple) {
    std::vector<std::string> values;
    for (int column : {typ, min, max}) values.push_back(format_number(triple[column]));
    columns(first, values, value_width);
  }

  void heading(const std::string& first, size_t width = value_width) {
    columns("| " + first, {column_names[typ], column_names[min], column_names[max]}, width);
  }

  void keyword(const std::string& keyword, const std::string& value) {
    add(value.empty() ? keyword : padded(keyword, name_width) + value);
  }

  void rule() { add("|" + std::string(rule_length, '-')); }
  void gap() { add("|"); }

  const std::string& text() const { return text_; }

 private:
  std::string text_;
};

// ---------------------------------------------------------------------------
// sections
// ---------------------------------------------------------------------------
void write_header(Lines& lines, const File& file) {
  check_name(file.ibis_version, "[IBIS Ver]");
  check_name(file.file_name, "[File Name]");
  lines.keyword("[IBIS Ver]", file.ibis_version);
  lines.keyword("[File Name]", file.file_name);

  std::string revision = checked_text(file.file_rev, "[File Rev]", false);
  if (revision.empty()) fail("[File Rev] is empty");
  lines.keyword("[File Rev]", revision);

  // source
  std::string source = checked_text(file.source, "[Source]", false);
  if (!source.empty()) {
    auto wrapped = wrap_words(source, max_line_length - name_width);
    lines.keyword("[Source]", wrapped.front());
    for (size_t index = 1; index < wrapped.size(); ++index)
      lines.add(std::string(name_width, ' ') + wrapped[index]);
  }

  // notes, without blank ones at either end
  std::vector<std::string> notes;
  for (const auto& note : file.notes) notes.push_back(checked_text(note, "[Notes]", false));
  while (!notes.empty() && notes.back().empty()) notes.pop_back();
  auto written = [](const std::string& note) { return !note.empty(); };
  notes.erase(notes.begin(), std::find_if(notes.begin(), notes.end(), written));
  if (!notes.empty()) {
    lines.add("[Notes]");
    for (const auto& note : notes) {
      if (!note.empty() && note.front() == '[') fail("a note may not begin with '['");
      auto wrapped = wrap_words(note, max_line_length - notes_indent);
      lines.add(wrapped.front());
      for (size_t index = 1; index < wrapped.size(); ++index)
        lines.add(std::string(notes_indent, ' ') + wrapped[index]);
    }
  }
  lines.gap();
}

void write_component(Lines& lines, const File& file) {
  std::string component    = checked_text(file.component, "[Component]", false);
  std::string manufacturer = checked_text(file.manufacturer, "[Manufacturer]", false);
  if (component.empty()) fail("[Component] is empty");
  if (manufacturer.empty()) fail("[Manufacturer] is empty");

  lines.rule();
  lines.keyword("[Component]", component);
  lines.keyword("[Manufacturer]", manufacturer);

  // die only: no package parasitics
  lines.add("[Package]");
  lines.heading("variable");
  for (const char* parameter : {"R_pkg", "L_pkg", "C_pkg"})
    lines.triple(parameter, {0.0, NAN, NAN});
  lines.gap();
}

void write_pins(Lines& lines, const File& file) {
  if (file.pins.empty()) fail("[Pin] has no pins");

  // names a pin may point at
  std::set<std::string> targets;
  for (const auto& model : file.models) targets.insert(model.name);
  for (const auto& selector : file.selectors) targets.insert(selector.name);

  size_t pin_width    = std::string("[Pin]").size();
  size_t signal_width = std::string("signal_name").size();
  for (const auto& pin : file.pins) {
    check_name(pin.name, "pin name");
    check_name(pin.signal, "signal name of pin " + pin.name);
    check_name(pin.model, "model name of pin " + pin.name);
    bool supply = upper_equals(pin.model, "POWER") || upper_equals(pin.model, "GND") ||
                  upper_equals(pin.model, "NC");
    if (!supply && targets.count(pin.model) == 0)
      fail("pin " + pin.name + " names an unknown model '" + pin.model + "'");
    pin_width    = std::max(pin_width, pin.name.size());
    signal_width = std::max(signal_width, pin.signal.size());
  }
  pin_width += 2;
  signal_width += 2;

  lines.add(padded("[Pin]", pin_width) + padded("signal_name", signal_width) + "model_name");
  for (const auto& pin : file.pins)
    lines.add(padded(pin.name, pin_width) + padded(pin.signal, signal_width) + pin.model);
  lines.gap();
}

void write_selectors(Lines& lines, const File& file) {
  std::set<std::string> models;
  for (const auto& model : file.models) models.insert(model.name);

  for (const auto& selector : file.selectors) {
    check_name(selector.name, "[Model Selector] name");
    if (models.count(selector.name) != 0)
      fail("[Model Selector] " + selector.name + " shares a model's name");
    if (selector.entries.empty()) fail("[Model Selector] " + selector.name + " has no entries");

    size_t width = name_width;
    for (const auto& entry : selector.entries) width = std::max(width, entry.model.size() + 2);

    lines.keyword("[Model Selector]", selector.name);
    for (const auto& entry : selector.entries) {
      check_name(entry.model, "[Model Selector] " + selector.name + " entry");
      if (models.count(entry.model) == 0)
        fail("[Model Selector] " + selector.name + " names an unknown model '" + entry.model + "'");
      std::string description =
          checked_text(entry.description, "description of " + entry.model, false);
      lines.add(padded(entry.model, width) + description);
    }
    lines.gap();
  }
}

void write_table(Lines& lines, const char* keyword, const IvTable& table) {
  if (table.voltage.empty() && table.current.empty()) return;
  check_table(table, keyword);
  lines.add(keyword);
  lines.columns("| voltage", {"I(typ)", "I(min)", "I(max)"}, value_width);
  for (size_t row = 0; row < table.voltage.size(); ++row)
    lines.triple(format_number(table.voltage[row]), table.current[row]);
  lines.gap();
}

std::string ratio(double rise, double time) {
  if (std::isnan(rise) || std::isnan(time)) return "NA";
  return format_number(rise) + "/" + format_number(time);
}

void write_ramp(Lines& lines, const Model& model) {
  if (!model.has_ramp) return;
  const Ramp& ramp = model.ramp;
  if (std::isnan(ramp.r_load)) fail("[Ramp] of " + model.name + " has no R_load");

  lines.add("[Ramp]");
  lines.heading("variable", ramp_width);
  std::vector<std::string> rise;
  std::vector<std::string> fall;
  for (int column : {typ, min, max}) {
    rise.push_back(ratio(ramp.dv_rise[column], ramp.dt_rise[column]));
    fall.push_back(ratio(ramp.dv_fall[column], ramp.dt_fall[column]));
  }
  lines.columns("dV/dt_r", rise, ramp_width);
  lines.columns("dV/dt_f", fall, ramp_width);
  lines.add("R_load = " + format_number(ramp.r_load));
  lines.gap();
}

// ---------------------------------------------------------------------------
// driver schedule and V-t tables
// ---------------------------------------------------------------------------
std::string delay(double value, const std::string& label) {
  if (std::isinf(value)) fail(label + " has an infinite delay");
  return format_number(value);
}

void write_schedule(Lines& lines, const Model& model, const std::set<std::string>& models) {
  if (model.driver_schedule.empty()) return;
  std::string owner = "[Driver Schedule] of " + model.name;

  size_t width = name_width;
  for (const auto& row : model.driver_schedule) {
    check_name(row.model, owner + " entry");
    if (row.model == model.name) fail(owner + " lists its own model");
    if (models.count(row.model) == 0)
      fail(owner + " names an unknown model '" + row.model + "'");
    width = std::max(width, row.model.size() + 2);
  }

  lines.add("[Driver Schedule]");
  std::string heading = padded("| Model_name", width);
  for (const char* column : {"Rise_on_dly", "Rise_off_dly", "Fall_on_dly", "Fall_off_dly"})
    heading += padded(column, value_width);
  lines.add(heading);
  for (const auto& row : model.driver_schedule) {
    std::string label = owner + " row " + row.model;
    std::string line  = padded(row.model, width);
    for (double value : {row.rise_on_dly, row.rise_off_dly, row.fall_on_dly, row.fall_off_dly})
      line += padded(delay(value, label), value_width);
    lines.add(line);
  }
  lines.gap();
}

// Times are compared as printed, because two times that round to the same
// six digits would read back as a table that does not increase.
void check_waveform(const Waveform& waveform, const std::string& label) {
  size_t rows = waveform.time.size();
  if (waveform.voltage.size() != rows)
    fail(label + " has " + std::to_string(rows) + " times but " +
         std::to_string(waveform.voltage.size()) + " voltage rows");
  if (rows > max_waveform_rows)
    fail(label + " has " + std::to_string(rows) + " rows, over the limit of " +
         std::to_string(max_waveform_rows));
  if (rows < min_table_rows)
    fail(label + " has " + std::to_string(rows) + " row, fewer than " +
         std::to_string(min_table_rows));

  // fixture
  if (!std::isfinite(waveform.r_fixture)) fail(label + " has no R_fixture");
  if (!std::isfinite(waveform.v_fixture[typ])) fail(label + " has no V_fixture");
  for (int column : {min, max})
    if (std::isinf(waveform.v_fixture[column]))
      fail(label + " has an infinite V_fixture_" + column_names[column]);
  if (!std::isfinite(waveform.c_fixture)) fail(label + " has a C_fixture that is not a number");

  // rows
  double previous = NAN;
  for (size_t row = 0; row < rows; ++row) {
    double time = waveform.time[row];
    if (!std::isfinite(time))
      fail(label + " has a time that is not a number at row " + std::to_string(row + 1));
    double printed = *parse_number(format_number(time));
    if (row > 0 && !(printed > previous))
      fail(label + " times do not increase at row " + std::to_string(row + 1) + " as printed (" +
           format_number(time) + " after " + format_number(previous) + ")");
    previous = printed;
    for (double voltage : waveform.voltage[row])
      if (std::isinf(voltage))
        fail(label + " has an infinite voltage at row " + std::to_string(row + 1));
  }
}

void write_waveform(Lines& lines, const char* keyword, const Waveform& waveform,
                    const std::string& label) {
  check_waveform(waveform, label);
  lines.add(keyword);

  // fixture
  lines.add("R_fixture = " + format_number(waveform.r_fixture));
  lines.add("V_fixture = " + format_number(waveform.v_fixture[typ]));
  if (!std::isnan(waveform.v_fixture[min]))
    lines.add("V_fixture_min = " + format_number(waveform.v_fixture[min]));
  if (!std::isnan(waveform.v_fixture[max]))
    lines.add("V_fixture_max = " + format_number(waveform.v_fixture[max]));
  if (waveform.c_fixture != 0.0) lines.add("C_fixture = " + format_number(waveform.c_fixture));

  lines.columns("| time", {"V(typ)", "V(min)", "V(max)"}, value_width);
  for (size_t row = 0; row < waveform.time.size(); ++row)
    lines.triple(format_number(waveform.time[row]), waveform.voltage[row]);
  lines.gap();
}

void write_waveforms(Lines& lines, const Model& model) {
  const std::pair<const char*, const std::vector<Waveform>*> groups[] = {
      {"[Rising Waveform]", &model.rising},
      {"[Falling Waveform]", &model.falling},
  };
  for (const auto& [keyword, waveforms] : groups)
    for (size_t index = 0; index < waveforms->size(); ++index)
      write_waveform(lines, keyword, (*waveforms)[index],
                     std::string(keyword) + " " + std::to_string(index + 1) + " of " + model.name);
}

// ---------------------------------------------------------------------------
// model
// ---------------------------------------------------------------------------
void write_model(Lines& lines, const Model& model, const std::set<std::string>& models) {
  check_name(model.name, "[Model] name");
  check_name(model.model_type, "Model_type of " + model.name);

  lines.rule();
  lines.keyword("[Model]", model.name);

  // description comments
  for (const auto& entry : model.description) {
    std::string text    = checked_text(entry, "description of " + model.name, true);
    auto        wrapped = wrap_words(text, max_line_length - description_indent);
    lines.add(description_first + wrapped.front());
    for (size_t index = 1; index < wrapped.size(); ++index)
      lines.add(description_continuation + wrapped[index]);
  }

  // subparameters
  lines.keyword("Model_type", model.model_type);
  if (!model.polarity.empty()) {
    check_name(model.polarity, "Polarity of " + model.name);
    lines.keyword("Polarity", model.polarity);
  }
  if (!model.enable.empty()) {
    check_name(model.enable, "Enable of " + model.name);
    lines.keyword("Enable", model.enable);
  }
  if (!std::isnan(model.vinl[typ])) lines.add("Vinl = " + format_number(model.vinl[typ]));
  if (!std::isnan(model.vinh[typ])) lines.add("Vinh = " + format_number(model.vinh[typ]));
  if (!all_na(model.c_comp)) {
    lines.heading("variable");
    lines.triple("C_comp", model.c_comp);
  }
  lines.gap();

  // thresholds with corners
  bool corner_thresholds = false;
  for (const Triple* threshold : {&model.vinl, &model.vinh})
    if (!std::isnan((*threshold)[min]) || !std::isnan((*threshold)[max])) corner_thresholds = true;
  if (corner_thresholds) {
    lines.add("[Model Spec]");
    lines.heading("variable");
    if (!all_na(model.vinl)) lines.triple("Vinl", model.vinl);
    if (!all_na(model.vinh)) lines.triple("Vinh", model.vinh);
    lines.gap();
  }

  write_schedule(lines, model, models);

  // ranges
  bool ranges = false;
  if (!all_na(model.temperature_range)) {
    lines.triple("[Temperature Range]", model.temperature_range);
    ranges = true;
  }
  if (!all_na(model.voltage_range)) {
    lines.triple("[Voltage Range]", model.voltage_range);
    ranges = true;
  }
  if (ranges) lines.gap();

  // tables
  const TableSlot slots[] = {
      {"[Pulldown]", model.pulldown},
      {"[Pullup]", model.pullup},
      {"[GND Clamp]", model.gnd_clamp},
      {"[POWER Clamp]", model.power_clamp},
  };
  for (const auto& slot : slots) write_table(lines, slot.keyword, slot.table);

  write_ramp(lines, model);
  write_waveforms(lines, model);
}

}  // namespace

// ---------------------------------------------------------------------------
// public entry points
// ---------------------------------------------------------------------------
void check_table(const IvTable& table, const std::string& label) {
  size_t rows = table.voltage.size();
  if (table.current.size() != rows)
    fail(label + " has " + std::to_string(rows) + " voltages but " +
         std::to_string(table.current.size()) + " current rows");
  if (rows > max_table_rows)
    fail(label + " has " + std::to_string(rows) + " rows, over the limit of " +
         std::to_string(max_table_rows));
  if (rows < min_table_rows)
    fail(label + " has " + std::to_string(rows) + " row, fewer than " +
         std::to_string(min_table_rows));
  for (size_t row = 0; row < rows; ++row) {
    if (!std::isfinite(table.voltage[row])) fail(label + " has a voltage that is not a number");
    if (row > 0 && !(table.voltage[row] > table.voltage[row - 1]))
      fail(label + " voltages do not increase at row " + std::to_string(row + 1));
    for (double current : table.current[row])
      if (std::isinf(current))
        fail(label + " has an infinite current at row " + std::to_string(row + 1));
  }
}

std::string write_ibis(const File& file) {
  std::set<std::string> names;
  for (const auto& model : file.models) {
    check_name(model.name, "[Model] name");
    if (!names.insert(model.name).second) fail("[Model] " + model.name + " appears twice");
  }

  Lines lines;
  write_header(lines, file);
  write_component(lines, file);
  write_pins(lines, file);
  write_selectors(lines, file);
  for (const auto& model : file.models) write_model(lines, model, names);
  lines.rule();
  lines.add("[End]");
  return lines.text();
}

}  // namespace gadrive::ibis
